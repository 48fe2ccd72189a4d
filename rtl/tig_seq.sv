module tig_seq #(
  parameter int K_START    = 1,
  parameter int D_START    = 0,
  parameter int CODE_START = 0,
  parameter int BLANKS     = 8,
  parameter int STEP_ORDER = 0
) (
  input  logic       trig,
  input  logic       rst,
  input  logic       run,
  input  logic       ramp,
  input  logic [3:0] code_in,
  output logic [7:0] inj,
  output logic [7:0] tap_a,
  output logic [7:0] tap_b,
  output logic [3:0] code,
  output logic       fire
);

  localparam int ORDER_K_D      = 0;
  localparam int ORDER_D_K      = 1;
  localparam int ORDER_DIAGONAL = 2;
  localparam int ORDER_HOLD     = 3;

  localparam int BLANK_BITS = BLANKS > 1 ? $clog2(BLANKS + 1) : 1;

  localparam logic [2:0]            K_RESET      = K_START - 1;
  localparam logic [1:0]            D_RESET      = D_START;
  localparam logic [3:0]            CODE_RESET   = CODE_START;
  localparam logic [BLANK_BITS-1:0] BLANKS_COUNT = BLANKS;
  localparam logic [BLANK_BITS-1:0] BLANKS_RESET = BLANKS > 0 ? BLANKS - 1 : 0;

  // parameter checks
  if (K_START < 1 || K_START > 8)
    $error("tig_seq: K_START must be 1..8");
  if (D_START < 0 || D_START > 3)
    $error("tig_seq: D_START must be 0..3");
  if (CODE_START < 0 || CODE_START > 15)
    $error("tig_seq: CODE_START must be 0..15");
  if (BLANKS < 0)
    $error("tig_seq: BLANKS must not be negative");
  if (STEP_ORDER < ORDER_K_D || STEP_ORDER > ORDER_HOLD)
    $error("tig_seq: STEP_ORDER must be 0..3");

  logic [2:0]            k_index;
  logic [1:0]            d;
  logic                  down;
  logic [BLANK_BITS-1:0] blanks_left;

  logic                  k_step;
  logic                  d_step;
  logic                  sweep_done;
  logic                  turn;
  logic [3:0]            code_next;
  logic                  code_change;
  logic [BLANK_BITS-1:0] blanks_owed;

  // step order
  always_comb begin
    case (STEP_ORDER)
      ORDER_D_K: begin
        k_step     = d == 2'd3;
        d_step     = 1'b1;
        sweep_done = k_index == 3'd7 && d == 2'd3;
      end
      ORDER_DIAGONAL: begin
        k_step     = 1'b1;
        d_step     = 1'b1;
        sweep_done = k_index == 3'd7;
      end
      ORDER_HOLD: begin
        k_step     = 1'b0;
        d_step     = 1'b0;
        sweep_done = 1'b1;
      end
      default: begin
        k_step     = 1'b1;
        d_step     = k_index == 3'd7;
        sweep_done = k_index == 3'd7 && d == 2'd3;
      end
    endcase
  end

  // code source
  // each ramp end code is swept twice, so that every record of 512 fired triggers is monotone
  always_comb begin
    turn      = ramp && fire && sweep_done && code == (down ? 4'd0 : 4'd15);
    code_next = code;
    if (!ramp)
      code_next = code_in;
    else if (fire && sweep_done && !turn)
      code_next = down ? code - 4'd1 : code + 4'd1;
  end

  assign code_change = code_next != code;
  assign blanks_owed = code_change ? BLANKS_COUNT : blanks_left;

  // k counter
  // a fired trigger moves the counters even when run fell during it, so no point repeats
  always_ff @(negedge trig or posedge rst)
    if (rst)
      k_index <= K_RESET;
    else if (fire && k_step)
      k_index <= k_index + 3'd1;

  // d counter
  always_ff @(negedge trig or posedge rst)
    if (rst)
      d <= D_RESET;
    else if (fire && d_step)
      d <= d + 2'd1;

  // code and ramp direction
  always_ff @(negedge trig or posedge rst)
    if (rst) begin
      code <= CODE_RESET;
      down <= 1'b0;
    end else begin
      if (code_change)
        code <= code_next;
      if (turn)
        down <= !down;
    end

  // fire and dac settling blanks
  // blank triggers count towards settling whether run is high or low
  always_ff @(negedge trig or posedge rst)
    if (rst) begin
      fire        <= 1'b0;
      blanks_left <= BLANKS_RESET;
    end else begin
      fire        <= run && blanks_owed == '0;
      blanks_left <= blanks_owed == '0 ? '0 : blanks_owed - 1'b1;
    end

  // select decode
  logic [2:0] tap_tile;

  assign tap_tile = {d, 1'b0} + k_index;
  assign inj      = 8'd1 << {d, 1'b0};
  assign tap_a    = 8'd1 << tap_tile;
  assign tap_b    = 8'd1 << tap_tile;

endmodule
