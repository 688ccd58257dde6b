// Cauvo wake-up sequencer

module cauvo_sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic pd,
  output logic sleep,
  output logic preset,
  output logic ready
);

  logic off;
  logic pd_low_meta;
  logic pd_low;
  logic run;

  // Gate the header from pd without a register
  assign off   = pd | ~rst_n;
  assign sleep = off;

  // Synchronise the fall of pd
  always_ff @(posedge clk or posedge off)
    if (off) pd_low_meta <= 1'b0;
    else     pd_low_meta <= 1'b1;

  // The second stage samples on the falling edge, so the release lands on the second rising
  // edge after pd falls and never later than two clock periods.
  always_ff @(negedge clk or posedge off)
    if (off) pd_low <= 1'b0;
    else     pd_low <= pd_low_meta;

  // Release the preset once pd is known low
  always_ff @(posedge clk or posedge off)
    if (off) run <= 1'b0;
    else     run <= pd_low;

  assign preset = ~run;
  assign ready  = run;

endmodule
