// Cauvo sequencer testbench

`timescale 1ns / 1ps

module sequencer_tb;

  localparam real HALF_PERIOD = 15258.789;
  localparam real PERIOD = 2 * HALF_PERIOD;
  localparam real SETTLE = 20.0;
  localparam real RELEASE_LIMIT = 2 * PERIOD;
  localparam int RANDOM_EVENTS = 400;
  localparam int SEED = 7919;

  typedef enum logic [2:0] {
    OFF  = 3'b110,
    WAKE = 3'b010,
    RUN  = 3'b001
  } state_t;

  logic clk = 1'b0;
  logic clock_running = 1'b1;
  logic rst_n;
  logic pd;
  wire sleep;
  wire preset;
  wire ready;

  int failures = 0;
  int unknown_outputs = 0;
  int checks = 0;
  bit reset_done = 1'b0;
  bit compare_model = 1'b0;
  realtime last_input_edge = 0;
  realtime release_start = 0;
  realtime worst_release = 0;
  bit release_timed = 1'b0;

  cauvo_sequencer dut (
    .clk(clk),
    .rst_n(rst_n),
    .pd(pd),
    .sleep(sleep),
    .preset(preset),
    .ready(ready)
  );

  // Clock, held at its level while stopped
  always begin
    #(HALF_PERIOD);
    if (clock_running) clk = ~clk;
  end

  // Reference model from the state table
  wire off = pd | ~rst_n;
  int rising_edges = 0;
  always @(posedge clk or posedge off)
    if (off) rising_edges <= 0;
    else if (rising_edges < 2) rising_edges <= rising_edges + 1;

  function automatic state_t model_state();
    if (off) return OFF;
    if (rising_edges >= 2) return RUN;
    return WAKE;
  endfunction

  function automatic string state_name(logic [2:0] outputs);
    case (outputs)
      OFF: return "OFF";
      WAKE: return "WAKE";
      RUN: return "RUN";
      default: return $sformatf("%b", outputs);
    endcase
  endfunction

  // Compare the outputs with one state
  task automatic expect_state(state_t state, string label);
    logic [2:0] outputs;
    outputs = {sleep, preset, ready};
    checks++;
    if (^outputs === 1'bx && reset_done) unknown_outputs++;
    if (outputs !== state) begin
      failures++;
      if (failures <= 20)
        $display("FAIL %t %s: outputs %s, expected %s", $realtime, label,
                 state_name(outputs), state_name(state));
    end
  endtask

  // Record each input edge so that the sampler skips the settling outputs
  always @(pd or rst_n or clk) last_input_edge = $realtime;

  // Sample the outputs against the model
  always begin
    #(137.0);
    if (reset_done && ^{sleep, preset, ready} === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= 5)
        $display("FAIL %t: unknown outputs %b", $realtime, {sleep, preset, ready});
    end
    if (compare_model && $realtime - last_input_edge > SETTLE)
      expect_state(model_state(), "model");
  end

  // Time each release of the preset from the fall of off, with clk running throughout
  always @(negedge off) begin
    release_start = $realtime;
    release_timed = clock_running;
  end
  always @(negedge clock_running) release_timed = 1'b0;
  always @(negedge preset)
    if (reset_done && release_timed && $realtime - release_start > worst_release)
      worst_release = $realtime - release_start;

  function automatic real pulse_width(int index);
    case (index)
      0: return 50.0;
      1: return 1000.0;
      2: return 20000.0;
      default: return 29000.0;
    endcase
  endfunction

  task automatic after_rising(realtime delay);
    @(posedge clk);
    #(delay);
  endtask

  task automatic before_rising(realtime delay);
    @(negedge clk);
    #(HALF_PERIOD - delay);
  endtask

  // Expect WAKE until the second rising edge and RUN after it
  task automatic expect_release(string label);
    expect_state(WAKE, {label, ", at once"});
    @(posedge clk);
    #(SETTLE);
    expect_state(WAKE, {label, ", first rising edge"});
    @(negedge clk);
    #(HALF_PERIOD - SETTLE);
    expect_state(WAKE, {label, ", before the second rising edge"});
    @(posedge clk);
    #(SETTLE);
    expect_state(RUN, {label, ", second rising edge"});
  endtask

  task automatic pulse_pd(realtime width, string label);
    pd = 1'b1;
    #(width / 2);
    expect_state(OFF, {label, ", during the pulse"});
    #(width / 2);
    pd = 1'b0;
    #(SETTLE);
    expect_state(WAKE, {label, ", after the pulse"});
  endtask

  task automatic directed();
    $display("reset from unknown inputs, before the first clk edge");
    #(1.0);
    rst_n = 1'b0;
    pd = 1'b0;
    #(SETTLE);
    reset_done = 1'b1;
    expect_state(OFF, "reset before the first clk edge");
    #(3 * PERIOD);
    expect_state(OFF, "reset with clk running");

    $display("pd high in reset");
    pd = 1'b1;
    #(PERIOD);
    expect_state(OFF, "pd high in reset");
    pd = 1'b0;
    #(PERIOD);

    $display("reset release to RUN");
    after_rising(1000.0);
    rst_n = 1'b1;
    #(SETTLE);
    expect_release("reset release");
    #(5 * PERIOD);
    expect_state(RUN, "RUN holds");

    $display("pd rises in RUN between edges");
    after_rising(5000.0);
    pd = 1'b1;
    #(SETTLE);
    expect_state(OFF, "pd rise in RUN");
    #(3 * PERIOD);
    expect_state(OFF, "OFF holds");

    $display("pd falls just after a rising edge");
    after_rising(200.0);
    pd = 1'b0;
    #(SETTLE);
    expect_release("pd fall after edge");

    $display("pd falls just before a rising edge");
    pd = 1'b1;
    #(PERIOD);
    before_rising(200.0);
    pd = 1'b0;
    #(SETTLE);
    expect_state(WAKE, "pd fall before edge, at once");
    @(posedge clk);
    #(SETTLE);
    expect_state(WAKE, "pd fall before edge, first rising edge");
    @(posedge clk);
    #(SETTLE);
    expect_state(RUN, "pd fall before edge, second rising edge");

    $display("pd rises in WAKE");
    pd = 1'b1;
    #(PERIOD);
    after_rising(3000.0);
    pd = 1'b0;
    #(SETTLE);
    expect_state(WAKE, "WAKE before the pd rise");
    after_rising(3000.0);
    pd = 1'b1;
    #(SETTLE);
    expect_state(OFF, "pd rise in WAKE");
    after_rising(3000.0);
    pd = 1'b0;
    #(SETTLE);
    expect_release("wake after the pd rise in WAKE");

    $display("pd pulses shorter than a period in RUN");
    for (int index = 0; index < 4; index++) begin
      #(2 * PERIOD);
      expect_state(RUN, "RUN before the pulse");
      after_rising(1000.0);
      pulse_pd(pulse_width(index), $sformatf("pulse of %0.0f ns in RUN", pulse_width(index)));
      expect_release($sformatf("release after a pulse of %0.0f ns", pulse_width(index)));
    end

    $display("pd pulse across a rising edge");
    before_rising(500.0);
    pulse_pd(1000.0, "pulse across an edge");
    expect_release("release after a pulse across an edge");

    $display("pd pulse in WAKE");
    pd = 1'b1;
    #(PERIOD);
    after_rising(1000.0);
    pd = 1'b0;
    after_rising(1000.0);
    pulse_pd(500.0, "pulse in WAKE");
    expect_release("release after a pulse in WAKE");

    $display("clk stopped low and high");
    for (int index = 0; index < 2; index++) begin
      pd = 1'b1;
      #(PERIOD);
      if (index[0]) after_rising(1000.0);
      else @(negedge clk) #(1000.0);
      clock_running = 1'b0;
      #(PERIOD);
      pd = 1'b0;
      #(SETTLE);
      expect_state(WAKE, "clk stopped, at once");
      #(10 * PERIOD);
      expect_state(WAKE, "clk stopped, ten periods later");
      if (clk !== index[0]) begin
        failures++;
        $display("FAIL %t: clk did not stop at %b", $realtime, index[0]);
      end
      clock_running = 1'b1;
      expect_release("clk restarted");
    end

    $display("reset in RUN");
    #(2 * PERIOD);
    after_rising(7000.0);
    rst_n = 1'b0;
    #(SETTLE);
    expect_state(OFF, "reset in RUN");
    #(2 * PERIOD);
    after_rising(7000.0);
    rst_n = 1'b1;
    #(SETTLE);
    expect_release("reset release in RUN");
  endtask

  // Random pd edges, kept clear of the clk edges
  task automatic random_events();
    integer seed = SEED;
    real gap;
    real phase;
    $display("random pd edges against the model");
    compare_model = 1'b1;
    repeat (RANDOM_EVENTS) begin
      gap = 100.0 + $unsigned($random(seed)) % 90000;
      #(gap);
      phase = $realtime - HALF_PERIOD * $floor($realtime / HALF_PERIOD);
      if (phase < 100.0) #(100.0);
      if (phase > HALF_PERIOD - 100.0) #(200.0);
      if (clock_running && $unsigned($random(seed)) % 40 == 0) clock_running = 1'b0;
      else if (!clock_running && $unsigned($random(seed)) % 4 == 0) clock_running = 1'b1;
      pd = ~pd;
    end
    clock_running = 1'b1;
    pd = 1'b0;
    #(3 * PERIOD);
    expect_state(RUN, "after the random edges");
    compare_model = 1'b0;
  endtask

  initial begin
    $timeformat(-6, 3, " us", 12);
    directed();
    random_events();
    $display("%0d checks", checks);
    $display("slowest release of the preset %0.3f us", worst_release / 1000.0);
    if (worst_release > RELEASE_LIMIT) begin
      failures++;
      $display("FAIL release of the preset took %0.3f us", worst_release / 1000.0);
    end
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("sequencer_tb done");
    $finish;
  end

endmodule
