// ============================================================================
// mfe_ctrl_tb.sv  self-checking testbench of the trim register
// ============================================================================
`timescale 1ns / 1ps

module mfe_ctrl_tb;

  localparam real        HALF_PERIOD   = 10.0;
  localparam real        GAP           = 30.0;
  localparam logic [4:0] TRIM_RESET    = 5'b10000;
  localparam int         RANDOM_FRAMES = 300;
  localparam int         LONG_FRAMES   = 60;
  localparam int         SHORT_FRAMES  = 30;

  logic       rst_n = 1'b1;
  logic       csn   = 1'b1;
  logic       sclk  = 1'b0;
  logic       sdi   = 1'b0;
  logic [4:0] trim;

  int failures = 0;
  int checks   = 0;
  int frames   = 0;
  int seed     = 5113;

  mfe_ctrl dut (
    .rst_n (rst_n),
    .csn   (csn),
    .sclk  (sclk),
    .sdi   (sdi),
    .trim  (trim)
  );

  // --------------------------------------------------------------------------
  // Reference model
  // --------------------------------------------------------------------------
  logic [4:0] model_shift = TRIM_RESET;
  logic [4:0] model_trim  = TRIM_RESET;

  function automatic logic [4:0] shifted(input logic [4:0] held, input logic bit_in);
    return {held[3:0], bit_in};
  endfunction

  task automatic model_reset();
    model_shift = TRIM_RESET;
    model_trim  = TRIM_RESET;
  endtask

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------
  task automatic check_trim(input string label);
    checks++;
    if (trim !== model_trim) begin
      failures++;
      $display("FAIL %s at %0t: trim %b, expected %b", label, $time, trim, model_trim);
    end
  endtask

  // Any change of trim inside an open frame is a failure, even between the
  // sampled checks. A reset may change it at any time.
  always @(trim)
    if (rst_n === 1'b1 && csn === 1'b0) begin
      failures++;
      $display("FAIL trim moved to %b at %0t with csn low", trim, $time);
    end

  // --------------------------------------------------------------------------
  // Bus driver
  // --------------------------------------------------------------------------
  task automatic open_frame();
    csn = 1'b0;
  endtask

  // sdi changes on the falling edge of sclk, half a period ahead of its
  // rising edge, as a mode 0 master drives it
  task automatic send_bit(input logic bit_in);
    sdi = bit_in;
    #(HALF_PERIOD);
    sclk = 1'b1;
    model_shift = shifted(model_shift, bit_in);
    #1;
    check_trim("hold in frame");
    #(HALF_PERIOD - 1);
    sclk = 1'b0;
  endtask

  task automatic close_frame(input string label);
    #(HALF_PERIOD);
    csn = 1'b1;
    model_trim = model_shift;
    frames++;
    #1;
    check_trim(label);
    #(GAP - 1);
  endtask

  // traffic for another device on a shared bus
  task automatic idle_clocks(input int count);
    for (int index = 0; index < count; index++) begin
      sdi = $random(seed);
      #(HALF_PERIOD);
      sclk = 1'b1;
      #1;
      check_trim("sclk with csn high");
      #(HALF_PERIOD - 1);
      sclk = 1'b0;
    end
    #(GAP);
  endtask

  // bits[length-1] is sent first
  task automatic send_frame(input logic [31:0] bits, input int length, input string label);
    open_frame();
    for (int index = length - 1; index >= 0; index--)
      send_bit(bits[index]);
    close_frame(label);
  endtask

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------
  initial begin
    logic [31:0] bits;
    int          length;

    $timeformat(-9, 1, " ns", 0);

    // the reset edge comes after time 0 to avoid a race with the registers
    #(GAP);
    rst_n = 1'b0;
    #(GAP);
    rst_n = 1'b1;
    #(GAP);
    check_trim("reset value");

    // every code
    for (int code = 0; code < 32; code++)
      send_frame(code, 5, "every code");

    // random codes
    for (int frame = 0; frame < RANDOM_FRAMES; frame++) begin
      bits = $random(seed);
      send_frame(bits, 5, "random code");
      if (frame % 4 == 3) begin
        idle_clocks(1 + frame % 7);
        open_frame();
        close_frame("empty frame after other traffic");
      end
    end

    // long frames, the last five bits count
    for (int frame = 0; frame < LONG_FRAMES; frame++) begin
      bits   = $random(seed);
      length = 6 + (($random(seed) & 32'h7fff_ffff) % 12);
      send_frame(bits, length, "long frame");
    end

    // short frames keep the older bits of the shift stage
    for (int frame = 0; frame < SHORT_FRAMES; frame++) begin
      bits   = $random(seed);
      length = 1 + (($random(seed) & 32'h7fff_ffff) % 4);
      send_frame(bits, length, "short frame");
    end

    // csn pulses without sclk reload the same code
    for (int frame = 0; frame < 8; frame++) begin
      bits = $random(seed);
      send_frame(bits, 5, "code before empty frame");
      open_frame();
      close_frame("empty frame");
      open_frame();
      close_frame("second empty frame");
    end

    // reset inside a frame, then the frame goes on
    for (int frame = 0; frame < 8; frame++) begin
      send_frame($random(seed), 5, "code before reset");
      open_frame();
      for (int index = 0; index < 3; index++)
        send_bit($random(seed));
      #(HALF_PERIOD / 2);
      rst_n = 1'b0;
      model_reset();
      #1;
      check_trim("reset in frame");
      #(HALF_PERIOD / 2);
      rst_n = 1'b1;
      for (int index = 0; index < frame % 6; index++)
        send_bit($random(seed));
      close_frame("frame after reset");
    end

    // reset between frames, then an empty frame
    send_frame(5'b00111, 5, "code before idle reset");
    rst_n = 1'b0;
    model_reset();
    #1;
    check_trim("idle reset");
    #(GAP);
    rst_n = 1'b1;
    #(GAP);
    open_frame();
    close_frame("empty frame after reset");

    // a bench that checked nothing has not passed
    $display("checks: %0d in %0d frames", checks, frames);
    if (frames == 0 || checks < 2 * frames) begin
      failures++;
      $display("FAIL too few checks");
    end

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(1ms);
    $display("FAIL watchdog expired");
    $finish;
  end

endmodule
