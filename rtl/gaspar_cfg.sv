// Serial configuration register that holds the trim code of the Gaspar channel.
module gaspar_cfg (
  input  logic       rst_n,
  input  logic       sclk,
  input  logic       sdi,
  input  logic       ld,
  output logic       sdo,
  output logic [3:0] trim
);

  logic [3:0] shift;

  // SHIFT REGISTER, MSB FIRST
  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n) shift <= 4'b0000;
    else        shift <= {shift[2:0], sdi};

  // SERIAL OUTPUT
  // Retimed on the falling edge, so the next block in a chain keeps half a
  // period of hold margin when its sclk arrives late.
  always_ff @(negedge sclk or negedge rst_n)
    if (!rst_n) sdo <= 1'b0;
    else        sdo <= shift[3];

  // TRIM REGISTER
  always_ff @(posedge ld or negedge rst_n)
    if (!rst_n) trim <= 4'b1000;
    else        trim <= shift;

endmodule
