// ============================================================================
// mfe_ctrl.sv  3-wire trim register of the front end
// ============================================================================
module mfe_ctrl (
  input  logic       rst_n,
  input  logic       csn,
  input  logic       sclk,
  input  logic       sdi,
  output logic [4:0] trim
);

  localparam logic [4:0] TRIM_RESET = 5'b10000;

  logic [4:0] shift;

  // shift stage, MSB first
  // It resets to the reset code as well, so an empty frame after reset
  // reloads 16 and never an unknown value.
  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n)
      shift <= TRIM_RESET;
    else if (!csn)
      shift <= {shift[3:0], sdi};

  // holding stage, loaded as the frame ends
  always_ff @(posedge csn or negedge rst_n)
    if (!rst_n)
      trim <= TRIM_RESET;
    else
      trim <= shift;

endmodule
