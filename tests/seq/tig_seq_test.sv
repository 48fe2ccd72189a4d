`timescale 1ps / 1ps

module tig_seq_probe #(
  parameter string NAME       = "normal",
  parameter int    K_START    = 1,
  parameter int    D_START    = 0,
  parameter int    CODE_START = 0,
  parameter int    BLANKS     = 8,
  parameter int    STEP_ORDER = 0
) (
  input logic       trig,
  input logic       rst,
  input logic       run,
  input logic       ramp,
  input logic [3:0] code_in
);

  localparam int DEPTH = 4096;

  localparam int ORDER_K_D      = 0;
  localparam int ORDER_D_K      = 1;
  localparam int ORDER_DIAGONAL = 2;
  localparam int ORDER_HOLD     = 3;

  logic [7:0] inj;
  logic [7:0] tap_a;
  logic [7:0] tap_b;
  logic [3:0] code;
  logic       fire;

  tig_seq #(
    .K_START   (K_START),
    .D_START   (D_START),
    .CODE_START(CODE_START),
    .BLANKS    (BLANKS),
    .STEP_ORDER(STEP_ORDER)
  ) dut (.*);

  // one entry per rising trig edge after reset, decoded from the outputs only
  int count = 0;
  bit fired        [DEPTH];
  bit decoded      [DEPTH];
  int k_seen       [DEPTH];
  int d_seen       [DEPTH];
  int code_seen    [DEPTH];
  bit run_seen     [DEPTH];
  bit ramp_seen    [DEPTH];
  int code_in_seen [DEPTH];

  int inj_tile;
  int tap_tile;

  function automatic int tile_of(logic [7:0] select);
    tile_of = -1;
    if (^select !== 1'bx && $countones(select) == 1)
      for (int tile = 0; tile < 8; tile++)
        if (select[tile])
          tile_of = tile;
  endfunction

  always @(posedge trig)
    if (!rst && count < DEPTH) begin
      inj_tile = tile_of(inj);
      tap_tile = tile_of(tap_a);

      decoded[count]      = inj_tile >= 0 && inj_tile % 2 == 0 && tap_tile >= 0 &&
                            tap_b === tap_a && ^{fire, code} !== 1'bx;
      d_seen[count]       = inj_tile / 2;
      k_seen[count]       = (tap_tile - inj_tile + 8) % 8 + 1;
      fired[count]        = fire === 1'b1;
      code_seen[count]    = code;
      run_seen[count]     = run;
      ramp_seen[count]    = ramp;
      code_in_seen[count] = code_in;
      count++;
    end

  function automatic int next_k(int k, int d);
    case (STEP_ORDER)
      ORDER_K_D:      next_k = k == 8 ? 1 : k + 1;
      ORDER_D_K:      next_k = d == 3 ? (k == 8 ? 1 : k + 1) : k;
      ORDER_DIAGONAL: next_k = k == 8 ? 1 : k + 1;
      default:        next_k = k;
    endcase
  endfunction

  function automatic int next_d(int k, int d);
    case (STEP_ORDER)
      ORDER_K_D:      next_d = k == 8 ? (d + 1) % 4 : d;
      ORDER_D_K:      next_d = (d + 1) % 4;
      ORDER_DIAGONAL: next_d = (d + 1) % 4;
      default:        next_d = d;
    endcase
  endfunction

  task automatic check_reset();
    automatic int errors = 0;
    automatic string first = "";

    // an if on $isunknown misbehaves in Icarus 13 tasks, so use the reduction form
    if (^{inj, tap_a, tap_b, code, fire} === 1'bx) begin
      errors++;
      first = $sformatf("unknown output inj %b tap_a %b tap_b %b code %b fire %b",
                        inj, tap_a, tap_b, code, fire);
    end else if (inj != 8'd1 << (2 * D_START) || tap_a != 8'd1 << ((2 * D_START + K_START - 1) % 8) ||
                 tap_b != tap_a || code != CODE_START || fire != 1'b0) begin
      errors++;
      first = $sformatf("inj %b tap_a %b tap_b %b code %0d fire %b", inj, tap_a, tap_b, code, fire);
    end
    tig_seq_test.report({NAME, ": reset state"}, errors, first);
  endtask

  // ramp from reset, predicted from the trigger count alone
  task automatic check_ramp(int fired_wanted);
    automatic int fired_count = 0;
    automatic int gap = 0;
    automatic int previous_code = -1;
    automatic int sweep_codes[$];
    automatic int ramp_code = CODE_START;
    automatic bit down = 0;
    automatic int decode_errors = 0, order_errors = 0, blank_errors = 0;
    automatic string decode_first = "", order_first = "", blank_first = "";
    automatic int index, k, d, sweep, wanted_blanks;

    repeat (fired_wanted + 1) begin
      sweep_codes.push_back(ramp_code);
      if (!down && ramp_code == 15)
        down = 1;
      else if (down && ramp_code == 0)
        down = 0;
      else
        ramp_code = down ? ramp_code - 1 : ramp_code + 1;
    end

    for (int entry = 0; entry < count && fired_count < fired_wanted; entry++) begin
      if (!decoded[entry]) begin
        if (decode_errors++ == 0)
          decode_first = $sformatf("trigger %0d has no valid one-hot decode", entry);
        continue;
      end
      if (!fired[entry]) begin
        gap++;
        continue;
      end

      case (STEP_ORDER)
        ORDER_K_D: begin
          index = K_START - 1 + 8 * D_START + fired_count;
          k     = index % 8 + 1;
          d     = index / 8 % 4;
          sweep = index / 32;
        end
        ORDER_D_K: begin
          index = D_START + 4 * (K_START - 1) + fired_count;
          d     = index % 4;
          k     = index / 4 % 8 + 1;
          sweep = index / 32;
        end
        ORDER_DIAGONAL: begin
          index = K_START - 1 + fired_count;
          k     = index % 8 + 1;
          d     = (D_START + fired_count) % 4;
          sweep = index / 8;
        end
        default: begin
          k     = K_START;
          d     = D_START;
          sweep = fired_count;
        end
      endcase

      if (k_seen[entry] != k || d_seen[entry] != d || code_seen[entry] != sweep_codes[sweep])
        if (order_errors++ == 0)
          order_first = $sformatf("fired trigger %0d is (k %0d, d %0d, code %0d), wanted (%0d, %0d, %0d)",
                                  fired_count, k_seen[entry], d_seen[entry], code_seen[entry],
                                  k, d, sweep_codes[sweep]);

      if (previous_code < 0)
        wanted_blanks = BLANKS > 0 ? BLANKS : 1;
      else
        wanted_blanks = code_seen[entry] != previous_code ? BLANKS : 0;
      if (gap != wanted_blanks)
        if (blank_errors++ == 0)
          blank_first = $sformatf("%0d blanks before fired trigger %0d (code %0d to %0d), wanted %0d",
                                  gap, fired_count, previous_code, code_seen[entry], wanted_blanks);

      previous_code = code_seen[entry];
      gap = 0;
      fired_count++;
    end

    if (fired_count < fired_wanted)
      if (order_errors++ == 0)
        order_first = $sformatf("only %0d fired triggers of %0d", fired_count, fired_wanted);

    tig_seq_test.report({NAME, ": select decode"}, decode_errors, decode_first);
    tig_seq_test.report({NAME, ": fired order and codes"}, order_errors, order_first);
    tig_seq_test.report({NAME, ": blanks after code change"}, blank_errors, blank_first);
  endtask

  // full records of 512 fired triggers
  task automatic check_records(int records);
    int seen [8][4][16];

    for (int record = 0; record < records; record++) begin
      automatic int fired_count = 0;
      automatic int errors = 0;
      automatic string first = "";

      for (int k = 0; k < 8; k++)
        for (int d = 0; d < 4; d++)
          for (int c = 0; c < 16; c++)
            seen[k][d][c] = 0;

      for (int entry = 0; entry < count && fired_count < 512 * (record + 1); entry++)
        if (fired[entry] && decoded[entry]) begin
          if (fired_count >= 512 * record)
            seen[k_seen[entry] - 1][d_seen[entry]][code_seen[entry]]++;
          fired_count++;
        end

      for (int k = 0; k < 8; k++)
        for (int d = 0; d < 4; d++)
          for (int c = 0; c < 16; c++)
            if (seen[k][d][c] != 1)
              if (errors++ == 0)
                first = $sformatf("(k %0d, d %0d, code %0d) fired %0d times", k + 1, d, c, seen[k][d][c]);

      tig_seq_test.report($sformatf("%s: record %0d has each (k, d, code) exactly once", NAME, record + 1),
                          errors, first);
    end
  endtask

  // code_in and run phases from first_entry on
  task automatic check_manual(int first_entry);
    automatic int last = -1;
    automatic int since_change = 0;
    automatic bit changed = 0;
    automatic bit run_dropped = 0;
    automatic int step_errors = 0, code_errors = 0, blank_errors = 0, hold_errors = 0;
    automatic string step_first = "", code_first = "", blank_first = "", hold_first = "";

    if (first_entry < 1 || count - first_entry < 100) begin
      step_errors++;
      step_first = $sformatf("only %0d triggers logged after trigger %0d", count - first_entry, first_entry);
    end

    for (int entry = first_entry - 1; entry >= 0 && last < 0; entry--)
      if (fired[entry])
        last = entry;

    for (int entry = first_entry; entry < count; entry++) begin
      if (!decoded[entry]) begin
        if (step_errors++ == 0)
          step_first = $sformatf("trigger %0d has no valid one-hot decode", entry);
        continue;
      end

      if (!ramp_seen[entry - 1] && code_seen[entry] != code_in_seen[entry - 1])
        if (code_errors++ == 0)
          code_first = $sformatf("trigger %0d has code %0d, code_in was %0d",
                                 entry, code_seen[entry], code_in_seen[entry - 1]);

      if ((!run_seen[entry - 1] && fired[entry]) ||
          (!fired[entry - 1] && (k_seen[entry] != k_seen[entry - 1] || d_seen[entry] != d_seen[entry - 1])))
        if (hold_errors++ == 0)
          hold_first = $sformatf("trigger %0d fired with run low or moved after a blank", entry);

      if (code_seen[entry] != code_seen[entry - 1]) begin
        changed = 1;
        since_change = 0;
      end

      if (!fired[entry]) begin
        since_change++;
        continue;
      end

      if (last >= 0 && (k_seen[entry] != next_k(k_seen[last], d_seen[last]) ||
                        d_seen[entry] != next_d(k_seen[last], d_seen[last])))
        if (step_errors++ == 0)
          step_first = $sformatf("(k %0d, d %0d) followed by (k %0d, d %0d) at trigger %0d",
                                 k_seen[last], d_seen[last], k_seen[entry], d_seen[entry], entry);

      // triggers with run low are blank whatever the settling count
      for (int gap_entry = last; gap_entry < entry; gap_entry++)
        run_dropped |= !run_seen[gap_entry];
      if (changed ? since_change < BLANKS || (!run_dropped && since_change != BLANKS)
                  : !run_dropped && entry - last != 1)
        if (blank_errors++ == 0)
          blank_first = $sformatf("%0d blanks since the code change before trigger %0d (code %0d to %0d)",
                                  since_change, entry, code_seen[last], code_seen[entry]);

      last = entry;
      changed = 0;
      since_change = 0;
      run_dropped = 0;
    end

    tig_seq_test.report({NAME, ": order kept through code_in and run phases"}, step_errors, step_first);
    tig_seq_test.report({NAME, ": code follows code_in"}, code_errors, code_first);
    tig_seq_test.report({NAME, ": blanks after code_in change"}, blank_errors, blank_first);
    tig_seq_test.report({NAME, ": run low and blanks advance nothing"}, hold_errors, hold_first);
  endtask

endmodule

module tig_seq_test;

  localparam int PERIOD = 5000;

  logic       trig = 1'b0;
  logic       rst  = 1'b1;
  logic       run  = 1'b1;
  logic       ramp = 1'b1;
  logic [3:0] code_in = 4'd0;

  int passed = 0;
  int failed = 0;
  int manual_start;

  tig_seq_probe normal (.*);
  tig_seq_probe #(.NAME("started"), .STEP_ORDER(0), .K_START(6), .D_START(1), .CODE_START(3), .BLANKS(3))
    started (.*);
  tig_seq_probe #(.NAME("d_first"), .STEP_ORDER(1), .K_START(3), .D_START(2), .CODE_START(14), .BLANKS(1))
    d_first (.*);
  tig_seq_probe #(.NAME("diagonal"), .STEP_ORDER(2), .K_START(2), .D_START(3), .CODE_START(0))
    diagonal (.*);
  tig_seq_probe #(.NAME("hold"), .STEP_ORDER(3), .K_START(5), .D_START(1), .CODE_START(7), .BLANKS(0))
    hold (.*);

  always #(PERIOD / 2) trig = !trig;

  task automatic report(string name, int errors, string first_error);
    if (errors == 0) begin
      passed++;
      $display("pass  %s", name);
    end else begin
      failed++;
      $display("FAIL  %s: %0d errors, first: %s", name, errors, first_error);
    end
  endtask

  // stimulus moves in the middle of the low phase
  task automatic triggers(int n);
    repeat (n) @(posedge trig);
    @(negedge trig);
    #(PERIOD / 4);
  endtask

  initial begin
    #(PERIOD / 4);
    triggers(2);
    normal.check_reset();
    started.check_reset();
    d_first.check_reset();
    diagonal.check_reset();
    hold.check_reset();
    rst = 1'b0;

    // two records and the start of a third
    triggers(1850);
    manual_start = normal.count;

    // code_in steps, including a repeated value
    ramp = 1'b0;
    code_in = 4'd9;
    triggers(40);
    code_in = 4'd4;
    triggers(1);
    code_in = 4'd12;
    triggers(12);
    code_in = 4'd12;
    triggers(5);
    code_in = 4'd0;
    triggers(20);

    // run low, with a code_in change while stopped
    run = 1'b0;
    triggers(7);
    code_in = 4'd6;
    triggers(3);
    run = 1'b1;
    triggers(20);
    run = 1'b0;
    triggers(1);
    run = 1'b1;
    triggers(20);

    normal.check_ramp(1040);
    normal.check_records(2);
    started.check_ramp(900);
    d_first.check_ramp(1000);
    diagonal.check_ramp(900);
    hold.check_ramp(1000);

    normal.check_manual(manual_start);
    started.check_manual(manual_start);
    hold.check_manual(manual_start);

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed == 0 ? 0 : 1);
  end

endmodule
