`timescale 1ps / 1fs

// d_cosim maps instance pin i to bit [i] of these ascending vectors
module tig_seq_cosim #(
  parameter int K_START    = 1,
  parameter int D_START    = 0,
  parameter int CODE_START = 0,
  parameter int BLANKS     = 8,
  parameter int STEP_ORDER = 0
) (
  input  wire [0:7]  drive,
  output wire [0:28] sense
);

  wire       trig    = drive[0];
  wire       rst     = drive[1];
  wire       run     = drive[2];
  wire       ramp    = drive[3];
  wire [3:0] code_in = {drive[7], drive[6], drive[5], drive[4]};

  wire [7:0] inj;
  wire [7:0] tap_a;
  wire [7:0] tap_b;
  wire [3:0] code;
  wire       fire;

  tig_seq #(
    .K_START   (K_START),
    .D_START   (D_START),
    .CODE_START(CODE_START),
    .BLANKS    (BLANKS),
    .STEP_ORDER(STEP_ORDER)
  ) sequencer (
    .trig   (trig),
    .rst    (rst),
    .run    (run),
    .ramp   (ramp),
    .code_in(code_in),
    .inj    (inj),
    .tap_a  (tap_a),
    .tap_b  (tap_b),
    .code   (code),
    .fire   (fire)
  );

  assign sense[0] = fire;

  for (genvar bit_index = 0; bit_index < 8; bit_index++) begin : selects
    assign sense[1 + bit_index]  = inj[bit_index];
    assign sense[9 + bit_index]  = tap_a[bit_index];
    assign sense[17 + bit_index] = tap_b[bit_index];
  end

  for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : code_bits
    assign sense[25 + bit_index] = code[bit_index];
  end

  // trace of the state held through each high phase of trig
  string  trace_name;
  integer trace;

  // ngspice rejects an equals sign inside sim_args, so the name follows a plus (+trace+name)
  initial begin
    if (!$value$plusargs("trace+%s", trace_name))
      trace_name = "seq.trace";
    trace = $fopen(trace_name, "w");
    if (trace == 0)
      $fatal(1, "tig_seq_cosim: cannot open trace file %s", trace_name);
    $fwrite(trace, "time_s fire k d code inj tap_a tap_b\n");
    $fflush(trace);
  end

  // flush every line so that a run killed by a timeout still leaves its trace
  always @(posedge trig) begin
    $fwrite(trace, "%.10g %0d %0d %0d %0d %h %h %h\n", $realtime * 1.0e-12, fire,
            sequencer.k_index + 1, sequencer.d, code, inj, tap_a, tap_b);
    $fflush(trace);
  end

endmodule
