// ============================================================================
// mfe_ctrl_reset_tb.sv  reset test of the trim register
// ============================================================================
`timescale 1ns / 1ps

module mfe_ctrl_reset_tb;

  localparam logic [4:0] TRIM_RESET = 5'b10000;

  logic       rst_n = 1'bx;
  logic       csn   = 1'bx;
  logic       sclk  = 1'bx;
  logic       sdi   = 1'bx;
  logic [4:0] trim;
  logic [4:0] bad   = '0;
  int         samples = 0;

  mfe_ctrl dut (
    .rst_n (rst_n),
    .csn   (csn),
    .sclk  (sclk),
    .sdi   (sdi),
    .trim  (trim)
  );

  // A bit that is known but differs from the reset code is counted as well,
  // so a wrong reset value fails the same row as an unknown one.
  task automatic sample(input string label);
    samples++;
    for (int index = 0; index < 5; index++)
      if ($isunknown(trim[index]) || trim[index] !== TRIM_RESET[index]) begin
        bad[index] = 1'b1;
        $display("FAIL %s: trim[%0d] is %b", label, index, trim[index]);
      end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // power-up, every input unknown
    #20;
    rst_n = 1'b0;
    #20;
    sample("in reset");

    // clocks move under reset while sdi stays unknown
    repeat (3) begin
      sclk = 1'b1;
      #10;
      sclk = 1'b0;
      #10;
    end
    csn = 1'b0;
    #10;
    csn = 1'b1;
    #10;
    sample("clocks under reset");

    // release with the bus idle
    rst_n = 1'b1;
    #20;
    sample("after release");

    // an empty frame shows whether the shift stage was reset too
    csn = 1'b0;
    #20;
    csn = 1'b1;
    #20;
    sample("empty frame after release");

    if (samples != 4) begin
      bad = '1;
      $display("FAIL %0d samples taken", samples);
    end

    $display("unknown_outputs = %0d", $countones(bad));
    $finish;
  end

endmodule
