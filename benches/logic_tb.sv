`timescale 1ns/1ps

// Self-checking testbench of lna_trim around the model's trim path

module logic_tb;

  // nominal DAC law, IREP 100 uA at mid-range
  localparam real IrepNominal0  = 70e-6;
  localparam real IrepNominal31 = 130e-6;
  localparam real IddNominal0   = 20e-3;
  localparam real IddNominal31  = 36e-3;

  localparam int  Corners     = 6;
  localparam int  Offsets     = 7;
  localparam int  Harnesses   = Corners * Offsets;
  localparam real ClockPeriod = 500.0;
  localparam real ClockHigh   = 100.0;
  localparam int  SearchCycles = 12;
  localparam int  LoadCycles   = 6;
  localparam int  HeldCycles   = 4;
  localparam real Tolerance    = 1e-9;

  // untrimmed base over nominal; 1.045 is the tt die
  function automatic real corner_scale(input int index);
    case (index)
      0:       return 0.80;
      1:       return 0.90;
      2:       return 1.00;
      3:       return 1.045;
      4:       return 1.15;
      default: return 1.35;
    endcase
  endfunction

  // comparator offset as a current, 1.2 uA is 1.2 % of IREF
  function automatic real offset_current(input int index);
    case (index)
      0:       return -3.0e-6;
      1:       return -1.2e-6;
      2:       return -0.6e-6;
      3:       return 0.0;
      4:       return 0.6e-6;
      5:       return 1.2e-6;
      default: return 3.0e-6;
    endcase
  endfunction

  typedef enum int {Search, Restart, Load} case_kind_t;

  // tester
  logic       clock   = 1'b0;
  logic       rst_n   = 1'b1;
  logic       start   = 1'b0;
  logic       load    = 1'b0;
  logic [4:0] code_in = 5'd0;
  real        iref    = 100e-6;

  // case in progress
  case_kind_t kind;
  string      case_name;
  int         case_number = 0;
  int         resets_in_case;
  event       case_begin, reset_held, case_end;

  int checks   = 0;
  int failures = 0;
  int cases    = 0;
  int nominal_code[Harnesses];

  for (genvar index = 0; index < Harnesses; index++) begin : harness
    localparam real Scale  = corner_scale(index / Offsets);
    localparam real Offset = offset_current(index % Offsets);
    localparam real Code0  = Scale * IrepNominal0;
    localparam real Code31 = Scale * IrepNominal31;
    localparam real Lsb    = (Code31 - Code0) / 31.0;

    logic       gated_clock, cmp, done;
    logic [4:0] code;
    real        irep, idd;

    // the tester stops the clock once done rises
    assign gated_clock = clock & ~done;

    lna_trim trim (
      .clk     (gated_clock),
      .rst_n   (rst_n),
      .start   (start),
      .load    (load),
      .code_in (code_in),
      .cmp     (cmp),
      .code    (code),
      .done    (done)
    );

    // The half unit is set to exactly half of this corner's LSB, so that the
    // code a correct search reaches is the nearest one.
    lna_model_trim #(
      .IrepCode0  (Code0),
      .IrepCode31 (Code31),
      .IddCode0   (Scale * IddNominal0),
      .IddCode31  (Scale * IddNominal31),
      .HalfUnit   (Lsb / 2.0),
      .CmpOffset  (Offset)
    ) model (
      .clk   (gated_clock),
      .rst_n (rst_n),
      .code  (code),
      .iref  (iref),
      .irep  (irep),
      .idd   (idd),
      .cmp   (cmp)
    );

    // edges since the last reset
    int         falls, rises, rises_at_first_fall;
    int         falls_at_done, rises_at_done, edges_after_done, cycles_after_done;
    bit         done_seen;
    logic [4:0] first_code, code_at_done;
    string      misses;

    always @(negedge rst_n) begin
      falls             = 0;
      rises             = 0;
      edges_after_done  = 0;
      cycles_after_done = 0;
      done_seen         = 1'b0;
      first_code        = 5'bx;
      code_at_done      = 5'bx;
    end

    always @(negedge gated_clock) begin
      if (rst_n === 1'b1) begin
        falls++;
        if (falls == 1)
          rises_at_first_fall = rises;
        if (done_seen)
          edges_after_done++;
      end
    end

    always @(posedge gated_clock) begin
      if (rst_n === 1'b1) begin
        rises++;
        if (falls == 1 && rises == rises_at_first_fall + 1)
          first_code = code;
        if (done_seen)
          edges_after_done++;
      end
    end

    always @(posedge clock) begin
      if (rst_n === 1'b1 && done_seen)
        cycles_after_done++;
    end

    always @(posedge done) begin
      if (rst_n === 1'b1 && !done_seen) begin
        done_seen     = 1'b1;
        falls_at_done = falls;
        rises_at_done = rises;
        code_at_done  = code;
      end
    end

    // code at which IREP plus the offset equals IREF, in LSB
    function automatic real ideal_code();
      return (iref - Offset - Code0) / Lsb;
    endfunction

    function automatic bit near_ideal(input logic [4:0] value);
      real ideal, distance;
      ideal    = ideal_code();
      distance = $itor(value) - ideal;
      if (distance < 0.0)
        distance = -distance;
      if ($isunknown(value))
        return 1'b0;
      return (value == 5'd0 && ideal <= 0.5 + Tolerance)
          || (value == 5'd31 && ideal >= 30.5 - Tolerance)
          || distance <= 0.5 + Tolerance;
    endfunction

    function automatic void check(input bit passed, input string text);
      checks++;
      if (!passed) begin
        failures++;
        misses = {misses, " ", text, ";"};
      end
    endfunction

    always @(case_begin)
      misses = "";

    always @(reset_held)
      check(code === 5'd16 && done === 1'b0,
            $sformatf("in reset code %0d done %b", code, done));

    always @(case_end) begin
      string text;

      check(done_seen, "done never rose");

      if (kind == Load) begin
        if (done_seen)
          text = $sformatf("done after %0d falling edges, not the first", falls_at_done);
        else
          text = $sformatf("code %0d without done", code);
        check(done_seen && falls_at_done == 1, text);
        check(done_seen && code_at_done === code_in,
              $sformatf("loaded code %0d, stored %0d", done_seen ? code_at_done : code, code_in));
      end else begin
        if (done_seen)
          text = $sformatf("done after %0d decisions and %0d falling edges",
                           rises_at_done - rises_at_first_fall, falls_at_done);
        else
          text = $sformatf("no end of search in %0d falling edges", falls);
        check(done_seen && falls_at_done == 6 && rises_at_done - rises_at_first_fall == 5, text);
        check(first_code === 5'd16, $sformatf("first decision at code %0d", first_code));
        if (done_seen)
          text = $sformatf("code %0d, ideal %0.2f", code_at_done, ideal_code());
        else
          text = $sformatf("code %0d without done, ideal %0.2f", code, ideal_code());
        check(done_seen && near_ideal(code_at_done), text);
      end

      if (done_seen)
        text = $sformatf("after done %0d clock edges in %0d cycles, code %0d done %b",
                         edges_after_done, cycles_after_done, code, done);
      else
        text = "clock never stopped";
      check(done_seen && edges_after_done == 0 && cycles_after_done >= HeldCycles
              && code === code_at_done && done === 1'b1, text);

      if (case_number == 0)
        nominal_code[index] = code_at_done;
      if (misses != "")
        $display("MISS %s, base %0.3f, offset %+0.1f uA:%s",
                 case_name, Scale, Offset * 1e6, misses);
    end
  end

  // tester steps
  task automatic run_cycles(input int count);
    repeat (count) begin
      clock = 1'b1;
      #(ClockHigh);
      clock = 1'b0;
      #(ClockPeriod - ClockHigh);
    end
  endtask

  task automatic apply_reset();
    rst_n = 1'b0;
    #50;
    -> reset_held;
    #950;
    rst_n = 1'b1;
    #500;
  endtask

  task automatic open_case(input case_kind_t new_kind, input string name);
    kind      = new_kind;
    case_name = name;
    start     = 1'b0;
    load      = 1'b0;
    -> case_begin;
    #1;
  endtask

  task automatic close_case();
    -> case_end;
    #1;
    case_number++;
    cases++;
  endtask

  // a whole search from reset, the clock held until start
  task automatic search_case(input real reference);
    iref = reference;
    open_case(Search, $sformatf("search at %0.2f uA", reference * 1e6));
    apply_reset();
    start = 1'b1;
    run_cycles(SearchCycles);
    close_case();
  endtask

  // reset while the search runs (after some decisions, across a falling
  // edge, or after done), with start still high, so the search restarts
  task automatic restart_case(input real reference, input int decisions, input int where);
    iref = reference;
    case (where)
      0: open_case(Restart, $sformatf("reset after %0d decisions at %0.2f uA",
                                      decisions, reference * 1e6));
      1: open_case(Restart, $sformatf("reset across a falling edge after %0d decisions at %0.2f uA",
                                      decisions, reference * 1e6));
      default: open_case(Restart, $sformatf("reset after done at %0.2f uA", reference * 1e6));
    endcase
    apply_reset();
    start = 1'b1;
    case (where)
      0: begin
        run_cycles(decisions);
        clock = 1'b1;
        #(ClockHigh);
        clock = 1'b0;
        #100;
        rst_n = 1'b0;
        #50;
        -> reset_held;
        #150;
        rst_n = 1'b1;
        #(ClockPeriod - ClockHigh - 300);
      end
      1: begin
        run_cycles(decisions + 1);
        clock = 1'b1;
        #(ClockHigh / 2);
        rst_n = 1'b0;
        #(ClockHigh / 2);
        clock = 1'b0;
        #50;
        -> reset_held;
        #100;
        rst_n = 1'b1;
        #(ClockPeriod - ClockHigh - 150);
      end
      default: begin
        run_cycles(SearchCycles);
        #100;
        rst_n = 1'b0;
        #50;
        -> reset_held;
        #150;
        rst_n = 1'b1;
        #100;
      end
    endcase
    run_cycles(SearchCycles);
    close_case();
  endtask

  task automatic load_case(input logic [4:0] stored, input logic with_start);
    iref = 100e-6;
    if (with_start)
      open_case(Load, $sformatf("load of code %0d with start high", stored));
    else
      open_case(Load, $sformatf("load of code %0d", stored));
    load    = 1'b1;
    code_in = stored;
    start   = with_start;
    apply_reset();
    run_cycles(LoadCycles);
    close_case();
  endtask

  // cases
  localparam int SearchReferences  = 61;
  localparam int RestartReferences = 4;
  localparam int LoadCodes         = 10;
  localparam int RestartVariants   = 7;

  real restart_references[RestartReferences] = '{100e-6, 72.3e-6, 131.7e-6, 158.9e-6};
  logic [4:0] load_codes[LoadCodes] = '{5'd0, 5'd1, 5'd7, 5'd13, 5'd16, 5'd24, 5'd30, 5'd31, 5'd5, 5'd27};

  int expected_checks;
  string line;

  initial begin
    // The nominal reference comes first, then a sweep past both ends of
    // every corner's range, in steps that land at many points within an LSB.
    search_case(100e-6);
    for (int step = 0; step < SearchReferences - 1; step++)
      search_case(55e-6 + 2.37e-6 * step);

    for (int reference = 0; reference < RestartReferences; reference++) begin
      for (int decisions = 0; decisions <= 4; decisions++)
        restart_case(restart_references[reference], decisions, 0);
      restart_case(restart_references[reference], 2, 1);
      restart_case(restart_references[reference], 0, 2);
    end

    for (int index = 0; index < LoadCodes; index++)
      load_case(load_codes[index], index >= 8);

    // every check must have run
    expected_checks = Harnesses * (SearchReferences * 6
                                   + RestartReferences * RestartVariants * 7
                                   + LoadCodes * 5);
    if (checks != expected_checks) begin
      failures++;
      $display("MISS bench ran %0d checks where %0d were due", checks, expected_checks);
    end

    $display("Code at 100 uA, by base over nominal and comparator offset (uA)");
    line = "  base  ";
    for (int offset = 0; offset < Offsets; offset++)
      line = {line, $sformatf(" %+5.1f", offset_current(offset) * 1e6)};
    $display("%s", line);
    for (int corner = 0; corner < Corners; corner++) begin
      line = $sformatf("  %5.3f ", corner_scale(corner));
      for (int offset = 0; offset < Offsets; offset++)
        line = {line, $sformatf(" %5d", nominal_code[corner * Offsets + offset])};
      $display("%s", line);
    end

    $display("cases = %0d", cases * Harnesses);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
