// ----------------------------------------------------------------------------
// pll_tb.sv  Self-checking loop bench around pll_ctrl
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module pll_tb;

  `include "loop_table.svh"

  // ==========================================================================
  // Constants
  // ==========================================================================

  localparam real US          = 1.0e6;     // ps
  localparam real RESET_TIME  = 0.2e6;     // ps of rst after power-up
  localparam real LOCK_LIMIT  = 30.0;      // us, the specification's lock time
  localparam real HOLD_TIME   = 3.0e6;     // ps locked before a case goes on
  localparam real FREQ_TOL    = 1.0e-3;    // share of the target
  localparam real LAND_LOW    = 0.5;       // V, landing zone
  localparam real LAND_HIGH   = 1.3;
  localparam real VCTRL_LOW   = 0.4;       // V, control window
  localparam real VCTRL_HIGH  = 1.4;
  localparam int  CAL_LIMIT   = 3;         // counts of 256, as in the RTL
  localparam int  HOLD_CYCLES = 32;        // tail_fast high after a code change
  localparam real TAIL_TOL    = 0.01;      // share of the code's settled tail current

  localparam logic [2:0] ST_PRESET = 3'd0;
  localparam logic [2:0] ST_TRIM   = 3'd1;
  localparam logic [2:0] ST_SEARCH = 3'd2;
  localparam logic [2:0] ST_OPEN   = 3'd6;
  localparam logic [2:0] ST_ERROR  = 3'd7;

  // ==========================================================================
  // Loop
  // ==========================================================================

  logic       rst   = 1'b0;
  logic       strap = 1'b0;
  logic       reg_wr = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;

  wire        ref_a, ref_b, ref_clock, clk_logic, vco, fdiv, fdiv2;
  wire        up, dn, slip, amp_low, ref_lost;
  wire [7:0]  reg_rdata;
  wire [8:0]  count;
  wire        cnt_en, cnt_clr, lost_clr, tail_fast, preset, ref_sel, lock, cal_error;
  wire [3:0]  band, tail;
  wire [2:0]  icp;
  real        current, vctrl, vtune, vco_frequency, tail_current;
  real        vdd, preset_v;

  // tail_fast as the VCO model sees it, lowered early only by the tail_lag case
  logic       fast_early = 1'b0;
  wire        model_fast = tail_fast & ~fast_early;

  clock_source      source_a    (.clock(ref_a));
  clock_source      source_b    (.clock(ref_b));
  refmux_model      refmux      (.ref_a(ref_a), .ref_b(ref_b), .sel(ref_sel), .ref_lost(ref_lost),
                                 .rst(rst), .ref_out(ref_clock));
  logic_clock_model logic_clock (.ref_in(ref_clock), .clk_logic(clk_logic));
  pfd_model         pfd         (.ref_in(ref_clock), .div(fdiv), .up(up), .dn(dn), .slip(slip));
  pump_model        pump        (.up(up), .dn(dn), .icp(icp), .preset(preset), .current(current));
  filter_model      filter      (.current(current), .preset(preset), .vctrl(vctrl), .vtune(vtune));
  vco_model         oscillator  (.vtune(vtune), .band(band), .tail(tail), .tail_fast(model_fast),
                                 .vco(vco), .frequency(vco_frequency), .tail_current(tail_current));
  peakdet_model     peakdet     (.tail(tail), .amp_low(amp_low));
  divider_model     divider     (.vco(vco), .rst(rst), .fdiv(fdiv), .fdiv2(fdiv2));
  counter_model     counter     (.fdiv2(fdiv2), .en(cnt_en), .clr(cnt_clr), .count(count));
  watchdog_model    watchdog    (.fdiv2(fdiv2), .clk_logic(clk_logic), .clr(lost_clr), .rst(rst),
                                 .ref_lost(ref_lost));

  pll_ctrl dut (
      .clk(clk_logic), .rst_n(!rst),
      .reg_wr(reg_wr), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
      .count(count), .amp_low(amp_low), .slip(slip), .ref_lost(ref_lost), .strap(strap),
      .cnt_en(cnt_en), .cnt_clr(cnt_clr), .lost_clr(lost_clr), .tail_fast(tail_fast),
      .band(band), .tail(tail), .icp(icp), .preset(preset), .ref_sel(ref_sel),
      .lock(lock), .cal_error(cal_error));

  // ==========================================================================
  // Check bookkeeping
  // ==========================================================================

  string  case_name = "none";
  integer failures  = 0;
  integer checks    = 0;
  real    release_time = 0.0;

  task automatic check(input bit ok, input string what, input string detail);
    checks += 1;
    if (ok) $display("PASS %s %s: %s", case_name, what, detail);
    else begin
      failures += 1;
      $display("FAIL %s %s: %s", case_name, what, detail);
    end
  endtask

  // ==========================================================================
  // Monitors
  // ==========================================================================

  // ---- unknown outputs after reset ------------------------------------------
  initial #(10) rst = 1'b1;

  bit     unknown_seen [0:15];
  integer unknown_count;

  task automatic sample_unknowns();
    logic [15:0] bad;
    bad = {$isunknown(reg_rdata), $isunknown(cnt_en), $isunknown(cnt_clr), $isunknown(lost_clr),
           $isunknown(tail_fast), $isunknown(band), $isunknown(tail), $isunknown(icp),
           $isunknown(preset), $isunknown(ref_sel), $isunknown(lock), $isunknown(cal_error),
           4'd0};
    for (int i = 0; i < 16; i++) if (bad[i]) unknown_seen[i] = 1'b1;
  endtask

  initial begin
    for (int i = 0; i < 16; i++) unknown_seen[i] = 1'b0;
    #1000;
    forever begin
      sample_unknowns();
      #(4000);
    end
  end

  // ---- lock never high with ref_lost, preset or cal_error -------------------
  integer lock_conflicts = 0;

  // looked at 1 ps after a change, once the delta cycles of one edge settle
  always @(lock or ref_lost or preset or cal_error)
    #(1) if (lock === 1'b1 && (ref_lost !== 1'b0 || preset !== 1'b0 || cal_error !== 1'b0))
      lock_conflicts += 1;

  // ---- lost_clr a single pulse that moves ref_sel on the same edge ----------
  integer clear_faults = 0;
  integer clear_pulses = 0;

  always @(posedge clk_logic) begin
    logic sel_before, clear_before;
    sel_before   = ref_sel;
    clear_before = lost_clr;
    #(100);
    if (lost_clr && !clear_before) begin
      clear_pulses += 1;
      if (ref_sel == sel_before) clear_faults += 1;
    end
    if (lost_clr && clear_before) clear_faults += 1;
  end

  always @(posedge lost_clr) if (rst || !dut.rst_sync_n) clear_faults += 1;

  // ---- tail codes during the trim step down by one --------------------------
  integer trims = 0;
  integer trim_faults = 0;
  logic [3:0] trim_code;
  bit         trim_returned;

  always @(dut.state) if (dut.state == ST_TRIM) begin
    trims += 1;
    trim_code = tail;
    trim_returned = 1'b0;
  end

  always @(tail) if (dut.state == ST_TRIM) begin
    if (trim_returned) trim_faults += 1;
    else if (tail == trim_code - 4'd1) trim_code = tail;
    else if (tail == trim_code + 4'd1) begin trim_code = tail; trim_returned = 1'b1; end
    else trim_faults += 1;
  end

  // ---- tail_fast falls two trim steps after the last code change -----------
  integer fast_faults = 0;
  integer fast_falls  = 0;
  integer code_age    = 0;

  always @(posedge clk_logic) code_age += 1;
  always @(tail) code_age = 0;

  always @(negedge tail_fast) begin
    fast_falls += 1;
    if (code_age < HOLD_CYCLES) begin
      fast_faults += 1;
      $display("INFO tail_fast fell %0d cycles after a tail code change", code_age);
    end
  end

  always @(posedge cnt_en) if (dut.state == ST_SEARCH && tail_fast !== 1'b0) fast_faults += 1;

  // ---- model tail current settled while the search counts ------------------
  integer lag_faults   = 0;
  integer lag_samples  = 0;
  real    lag_worst    = 0.0;
  bit     lag_expected = 1'b0;

  always @(posedge clk_logic) if (cnt_en === 1'b1 && dut.state == ST_SEARCH) begin
    real share;
    share = tail_current / (oscillator.DAC_BASE + tail) - 1.0;
    lag_samples += 1;
    if ($abs(share) > $abs(lag_worst)) lag_worst = share;
    if ($abs(share) > TAIL_TOL) lag_faults += 1;
  end

  // ---- bands visited by the search follow the SAR order ---------------------
  integer searches = 0;
  integer search_faults = 0;
  integer window_index = 0;
  integer window_band  [0:5];
  integer window_count [0:5];
  integer last_choice = -1;

  always @(dut.state) if (dut.state == ST_PRESET) window_index = 0;

  always @(negedge cnt_en) if (dut.state == ST_SEARCH && !dut.band_ovr_en) begin
    integer index;
    index = window_index;
    if (index < 6) window_band[index] = band;
    window_index += 1;
    @(posedge clk_logic);
    #(100);
    if (index < 6) window_count[index] = count;
    @(posedge clk_logic);
    if (index == 5) search_done();
  end

  task automatic search_done();
    integer sar, trial, width, lower, choice, miss_lower, miss_upper;
    bit     good;
    good = (window_band[0] == 8);
    sar = 0;
    for (int k = 0; k < 4; k++) begin
      width = 8 >> k;
      trial = sar + width;
      if (window_band[k] != trial) good = 0;
      if (window_count[k] > 128) sar = trial;
    end
    lower = (sar == 15) ? 14 : sar;
    if (window_band[4] != lower || window_band[5] != lower + 1) good = 0;
    miss_lower = window_count[4] - 256;
    miss_upper = window_count[5] - 256;
    if (miss_lower < 0) miss_lower = -miss_lower;
    if (miss_upper < 0) miss_upper = -miss_upper;
    choice = (miss_upper < miss_lower) ? lower + 1 : lower;
    #(20000);
    if (band != choice) good = 0;
    searches += 1;
    last_choice = choice;
    if (!good) begin
      search_faults += 1;
      $display("INFO search bands %0d %0d %0d %0d %0d %0d counts %0d %0d %0d %0d %0d %0d ended on %0d",
               window_band[0], window_band[1], window_band[2], window_band[3], window_band[4],
               window_band[5], window_count[0], window_count[1], window_count[2],
               window_count[3], window_count[4], window_count[5], band);
    end
  endtask

  // ---- tracked dead input ----------------------------------------------------
  // Sampled on the inputs' own rising edges, where refmux's synchronisers look.
  bit     a_dead = 1'b0, b_dead = 1'b0;
  integer dead_picks = 0;
  integer watch_mark = -1;

  // counted once lost_clr has moved the pick off the dead input
  always @(posedge ref_a or posedge ref_b)
    if (watch_mark >= 0 && clear_pulses > watch_mark && !ref_lost && ((ref_sel == 1'b0 && a_dead) || (ref_sel == 1'b1 && b_dead)))
      dead_picks += 1;

  // ==========================================================================
  // Helpers
  // ==========================================================================

  function automatic string fmt(input real value);
    return $sformatf("%0.3f", value);
  endfunction

  function automatic string elapsed(input real us, input string event_name);
    if (us < 0.0) return {event_name, " not seen within the limit"};
    return {event_name, " at ", fmt(us), " us"};
  endfunction

  function automatic string choose(input bit condition, input string yes, input string no);
    if (condition) return yes;
    return no;
  endfunction

  function automatic real pushed_frequency(input integer b, input real v, input integer code);
    return table_frequency(b, v) * (1.0 + table_push * (code - table_tail_trim));
  endfunction

  // count miss of a band at the preset, in counts of a 256-cycle window
  function automatic real band_miss(input integer b, input integer code, input real target);
    return 256.0 * (pushed_frequency(b, preset_v, code) / target - 1.0);
  endfunction

  function automatic integer nearest_band(input integer code, input real target);
    integer best;
    best = 0;
    for (int b = 1; b < 16; b++)
      if ($abs(band_miss(b, code, target)) < $abs(band_miss(best, code, target))) best = b;
    return best;
  endfunction

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge clk_logic);
    reg_addr  = address;
    reg_wdata = data;
    reg_wr    = 1'b1;
    @(negedge clk_logic);
    reg_wr    = 1'b0;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [7:0] value);
    reg_addr = address;
    #(1000);
    value = reg_rdata;
  endtask

  task automatic read_status(output logic [7:0] value);
    reg_addr = 3'd5;
    #(1000);
    value = reg_rdata;
  endtask

  task automatic power_up(input logic strap_value, input real a_hz, input real b_hz, input real delay_ps);
    strap = strap_value;
    a_dead = (a_hz == 0.0);
    b_dead = (b_hz == 0.0);
    if (a_hz > 0.0) source_a.run(a_hz, 1000.0 + delay_ps);
    if (b_hz > 0.0) source_b.run(b_hz, 2300.0 + delay_ps);
    #(RESET_TIME);
    rst = 1'b0;
    release_time = $realtime;
  endtask

  // the register port ignores writes until the reset synchroniser lets go
  task automatic after_reset();
    repeat (4) @(posedge clk_logic);
  endtask

  // Waits for lock and returns the time from start in us, or -1 at the limit.
  task automatic wait_lock(input real start, input real limit_us, output real lock_us);
    while (lock !== 1'b1 && $realtime - start < limit_us * US) #(10000);
    lock_us = (lock === 1'b1) ? ($realtime - start) / US : -1.0;
  endtask

  task automatic wait_error(input real start, input real limit_us, output real error_us);
    while (cal_error !== 1'b1 && lock !== 1'b1 && $realtime - start < limit_us * US) #(10000);
    error_us = (cal_error === 1'b1) ? ($realtime - start) / US : -1.0;
  endtask

  // Lock must hold, on the right frequency, with vctrl inside the window.
  task automatic hold_lock(input real target, input bit landing);
    real    sum, mean, volts;
    integer samples, drops;
    sum = 0.0; volts = 0.0; samples = 0; drops = 0;
    repeat (300) begin
      #(HOLD_TIME / 300);
      if (lock !== 1'b1) drops += 1;
      sum   += vco_frequency;
      volts += vtune;
      samples += 1;
    end
    mean  = sum / samples;
    volts = volts / samples;
    check(drops == 0, "lock held", $sformatf("%0d of %0d samples unlocked over %0.1f us", drops, samples, HOLD_TIME / US));
    check($abs(mean / target - 1.0) < FREQ_TOL, "frequency",
          $sformatf("%0.6f GHz against %0.6f GHz", mean / 1e9, target / 1e9));
    if (landing)
      check(volts >= LAND_LOW && volts <= LAND_HIGH, "landing zone", $sformatf("vctrl %s V", fmt(volts)));
    else
      check(volts >= VCTRL_LOW && volts <= VCTRL_HIGH, "control window", $sformatf("vctrl %s V", fmt(volts)));
  endtask

  task automatic expect_lock(input real start, input real target, input bit landing, output real lock_us);
    wait_lock(start, 45.0, lock_us);
    check(lock_us > 0.0 && lock_us <= LOCK_LIMIT, "lock time",
          elapsed(lock_us, "lock"));
    if (lock_us > 0.0) begin
      $display("LOCK %s %0.4f", case_name, lock_us);
      check(cal_error === 1'b0, "no cal_error", "cal_error low in lock");
      hold_lock(target, landing);
    end
  endtask

  task automatic expect_band(input real target);
    integer best;
    real    miss_best, miss_got;
    best = nearest_band(tail, target);
    miss_best = band_miss(best, tail, target);
    miss_got  = band_miss(band, tail, target);
    check($abs(miss_got) <= $abs(miss_best) + 1.0, "band choice",
          $sformatf("band %0d misses by %s counts, nearest %0d by %s", band, fmt(miss_got), best, fmt(miss_best)));
  endtask

  task automatic expect_trim(input integer code, input bit flag);
    logic [7:0] status;
    read_status(status);
    check(tail == code && status[4] == flag, "trim result",
          $sformatf("tail %0d flag %0d, expected %0d flag %0d", tail, status[4], code, flag));
  endtask

  function automatic integer trimmed_code();
    if (table_tail_trip >= 15) return 15;
    if (table_tail_trip < 0) return 0;
    return table_tail_trip + 1;
  endfunction

  task automatic finish_monitors();
    check(search_faults == 0, "search order", $sformatf("%0d of %0d searches off the SAR order", search_faults, searches));
    check(trim_faults == 0, "trim order", $sformatf("%0d of %0d trims with a step other than one down", trim_faults, trims));
    check(lock_conflicts == 0, "lock output", $sformatf("%0d times lock with ref_lost, preset or cal_error", lock_conflicts));
    check(clear_faults == 0, "lost_clr", $sformatf("%0d of %0d pulses held, in reset or without a ref_sel move", clear_faults, clear_pulses));
    check(fast_faults == 0, "tail_fast hold",
          $sformatf("%0d of %0d falls within %0d cycles of a code change or after the search began", fast_faults,
                    fast_falls, HOLD_CYCLES));
    if (!lag_expected)
      check(lag_faults == 0, "tail settled in search",
            $sformatf("%0d of %0d counting cycles off by more than 1 %%, worst %+0.3f %%", lag_faults, lag_samples,
                      100.0 * lag_worst));
    unknown_count = 0;
    for (int i = 0; i < 16; i++) if (unknown_seen[i]) unknown_count += 1;
    $display("UNKNOWN %s %0d", case_name, unknown_count);
    $display("DONE %s checks %0d failures %0d", case_name, checks, failures);
    $finish;
  endtask

  // ==========================================================================
  // Cases
  // ==========================================================================

  real ref_a_hz, ref_b_hz, delay_ps, value;
  integer strap_arg, level_arg, offset_arg;
  string edge_arg, case_kind;

  initial begin
    real         lock_us, error_us, target, stop_time, start;
    logic [7:0]  status, data;
    integer      best, code;
    bit          ok;

    load_table();
    if (!$value$plusargs("case=%s", case_kind)) $fatal(1, "no +case= plusarg");
    if (!$value$plusargs("label=%s", case_name)) case_name = case_kind;
    if (!$value$plusargs("ref_a_hz=%f", ref_a_hz)) ref_a_hz = 125.0e6;
    if (!$value$plusargs("ref_b_hz=%f", ref_b_hz)) ref_b_hz = 122.88e6;
    if (!$value$plusargs("strap=%d", strap_arg))   strap_arg = 0;
    if (!$value$plusargs("delay_ps=%f", delay_ps)) delay_ps = 0.0;
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "no +vdd= plusarg");
    preset_v = vdd / 2.0;
    $display("INFO case %s (%s) table %s corner %s", case_name, case_kind, table_path, table_corner);

    // ---- lock on the strapped input ------------------------------------------
    if (case_kind == "lock") begin
      power_up(strap_arg[0], ref_a_hz, ref_b_hz, delay_ps);
      target = 32.0 * (strap_arg[0] ? ref_b_hz : ref_a_hz);
      expect_lock(release_time, target, 1'b0, lock_us);
      expect_trim(trimmed_code(), table_tail_trip < 0 || table_tail_trip >= 15);
      expect_band(target);
      check(ref_sel == strap_arg[0], "ref_sel", $sformatf("ref_sel %0d", ref_sel));
    end

    // ---- target swept across two band steps ----------------------------------
    else if (case_kind == "sweep") begin
      if (!$value$plusargs("steps=%f", value)) $fatal(1, "sweep needs +steps=");
      target = table_frequency(7, preset_v) *
               $pow(table_frequency(9, preset_v) / table_frequency(7, preset_v), value / 2.0);
      $display("INFO target %0.6f GHz, %0.2f band steps below band 7", target / 1e9, value);
      power_up(1'b0, target / 32.0, 0.0, delay_ps);
      expect_lock(release_time, target, 1'b1, lock_us);
      expect_band(target);
    end

    // ---- reference through a coverage edge -----------------------------------
    else if (case_kind == "edge") begin
      if (!$value$plusargs("edge=%s", edge_arg) || !$value$plusargs("reach=%f", value))
        $fatal(1, "edge needs +edge= and +reach=");
      best = (edge_arg == "top") ? 0 : 15;
      target = table_frequency(best, preset_v) *
               $pow(table_frequency(best, edge_arg == "top" ? table_vctrl[8] : table_vctrl[0]) /
                    table_frequency(best, preset_v), value);
      $display("INFO target %0.6f GHz at %0.2f of band %0d's reach, miss %s counts", target / 1e9,
               value, best, fmt(band_miss(best, trimmed_code(), target)));
      power_up(1'b0, target / 32.0, 0.0, delay_ps);
      wait_error(release_time, 45.0, error_us);
      if (value > 1.0) begin
        check(error_us > 0.0 && lock !== 1'b1, "cal_error", elapsed(error_us, "cal_error"));
      end else if ($abs(band_miss(best, trimmed_code(), target)) <= CAL_LIMIT - 1) begin
        check(lock === 1'b1 && error_us < 0.0, "lock inside reach",
              choose(lock === 1'b1, "locked", "cal_error or no lock"));
      end else begin
        check(lock === 1'b1 || error_us > 0.0, "lock or cal_error",
              choose(lock === 1'b1, "locked", choose(error_us > 0.0, "cal_error", "neither in 45 us")));
      end
      if (lock === 1'b1 && value < 1.0) begin
        $display("LOCK %s %0.4f", case_name, ($realtime - release_time) / US);
        hold_lock(target, 1'b0);
      end else if (error_us > 0.0) begin
        #(2.0 * US);
        check(preset === 1'b1 && lock === 1'b0 && cal_error === 1'b1, "loop left open",
              $sformatf("preset %0d lock %0d cal_error %0d", preset, lock, cal_error));
      end
    end

    // ---- reference out of range ---------------------------------------------
    else if (case_kind == "out_of_range") begin
      power_up(1'b0, ref_a_hz, 0.0, delay_ps);
      wait_error(release_time, 45.0, error_us);
      check(error_us > 0.0 && error_us <= LOCK_LIMIT, "cal_error",
            elapsed(error_us, "cal_error"));
      #(5.0 * US);
      check(preset === 1'b1 && lock === 1'b0 && cal_error === 1'b1, "loop left open",
            $sformatf("preset %0d lock %0d cal_error %0d", preset, lock, cal_error));
      read_status(status);
      check(status[7:5] == ST_ERROR && status[2] == 1'b1, "status",
            $sformatf("state %0d cal_error bit %0d", status[7:5], status[2]));
    end

    // ---- selected reference removed while locked ----------------------------
    else if (case_kind == "lost") begin
      if (!$value$plusargs("level=%d", level_arg)) $fatal(1, "lost needs +level=");
      power_up(strap_arg[0], ref_a_hz, ref_b_hz, delay_ps);
      target = 32.0 * (strap_arg[0] ? ref_b_hz : ref_a_hz);
      expect_lock(release_time, target, 1'b0, lock_us);
      watch_mark = clear_pulses;
      if (strap_arg[0]) begin source_b.halt(level_arg[0]); b_dead = 1'b1; end
      else              begin source_a.halt(level_arg[0]); a_dead = 1'b1; end
      stop_time = $realtime;
      while (lock === 1'b1 && $realtime - stop_time < 1.0 * US) #(1000);
      check(lock === 1'b0 && $realtime - stop_time < 200000.0, "lock falls",
            $sformatf("lock low %0.0f ns after the stop", ($realtime - stop_time) / 1000.0));
      target = 32.0 * (strap_arg[0] ? ref_a_hz : ref_b_hz);
      expect_lock(stop_time, target, 1'b0, lock_us);
      check(ref_sel == !strap_arg[0], "ref_sel on the live input", $sformatf("ref_sel %0d", ref_sel));
      check(dead_picks == 0, "no dead pick", $sformatf("%0d reference edges with the dead input picked", dead_picks));
      read_status(status);
      check(status[3] == 1'b1, "ref_lost sticky", $sformatf("STATUS %b", status));
    end

    // ---- power-up with only the other input driven ---------------------------
    else if (case_kind == "power_up_other") begin
      watch_mark = 0;
      power_up(1'b0, 0.0, ref_b_hz, delay_ps);
      expect_lock(release_time, 32.0 * ref_b_hz, 1'b0, lock_us);
      check(ref_sel == 1'b1, "ref_sel on the live input", $sformatf("ref_sel %0d", ref_sel));
      read_status(status);
      check(status[3] == 1'b1, "ref_lost sticky", $sformatf("STATUS %b", status));
    end

    // ---- watchdog powered up set, both inputs live ---------------------------
    else if (case_kind == "power_up_latched") begin
      power_up(1'b0, ref_a_hz, ref_b_hz, delay_ps);
      expect_lock(release_time, 32.0 * ref_a_hz, 1'b0, lock_us);
      check(ref_sel == 1'b0, "ref_sel on the strapped input", $sformatf("ref_sel %0d", ref_sel));
    end

    // ---- ref_sel written to a dead input -------------------------------------
    else if (case_kind == "select_dead") begin
      power_up(1'b0, ref_a_hz, 0.0, delay_ps);
      expect_lock(release_time, 32.0 * ref_a_hz, 1'b0, lock_us);
      start = $realtime;
      write_register(3'd0, 8'h02);
      expect_lock(start, 32.0 * ref_a_hz, 1'b0, lock_us);
      check(ref_sel == 1'b0, "ref_sel back on the live input", $sformatf("ref_sel %0d", ref_sel));
      read_status(status);
      check(status[3] == 1'b1, "ref_lost sticky", $sformatf("STATUS %b", status));
    end

    // ---- trim ends -------------------------------------------------------------
    else if (case_kind == "trim_at_preset") begin
      code = (table_tail_trip >= 0 && table_tail_trip < 15) ? table_tail_trip : 8;
      power_up(1'b0, ref_a_hz, 0.0, delay_ps);
      after_reset();
      write_register(3'd3, code[7:0]);
      write_register(3'd0, 8'h01);
      start = $realtime;
      expect_lock(start, 32.0 * ref_a_hz, 1'b0, lock_us);
      expect_trim(code, 1'b1);
      expect_band(32.0 * ref_a_hz);
    end

    // ---- TAIL_OVR, written before the restart or during its preset -----------
    else if (case_kind == "tail_override") begin
      if (!$value$plusargs("late=%d", offset_arg)) $fatal(1, "tail_override needs +late=");
      code = trimmed_code() - 1;
      power_up(1'b0, ref_a_hz, 0.0, delay_ps);
      after_reset();
      if (offset_arg == 0) write_register(3'd2, 8'h10 | code[7:0]);
      write_register(3'd0, 8'h01);
      start = $realtime;
      if (offset_arg != 0) begin
        repeat (100) @(posedge clk_logic);
        check(dut.state == ST_PRESET, "write during the preset", $sformatf("state %0d", dut.state));
        write_register(3'd2, 8'h10 | code[7:0]);
      end
      expect_lock(start, 32.0 * ref_a_hz, 1'b0, lock_us);
      check(tail == code, "override code", $sformatf("tail %0d, TAIL_OVR %0d", tail, code));
      expect_band(32.0 * ref_a_hz);
    end

    // ---- code returned with tail_fast low at the model ------------------------
    // The model sees tail_fast fall one cycle before the trim returns its code,
    // so the returned step reaches the tail through the gate line, and the
    // monitor on the model's tail current must see about one code of lag.
    else if (case_kind == "tail_lag") begin
      lag_expected = 1'b1;
      power_up(1'b0, ref_a_hz, 0.0, delay_ps);
      wait (dut.state == ST_TRIM && dut.trip_seen === 1'b1);
      fast_early = 1'b1;
      code = trimmed_code();
      wait (dut.state == ST_SEARCH);
      wait (dut.state != ST_SEARCH);
      fast_early = 1'b0;
      #(0.1 * US);
      value = -1.0 / (oscillator.DAC_BASE + code);
      check(tail == code && lag_samples > 0 && lag_faults == lag_samples, "lag caught",
            $sformatf("%0d of %0d counting cycles off by more than 1 %% at code %0d", lag_faults, lag_samples, tail));
      check(lag_worst < 0.8 * value && lag_worst > 1.2 * value, "lag of one code",
            $sformatf("worst %+0.3f %%, one code %+0.3f %%", 100.0 * lag_worst, 100.0 * value));
    end

    else if (case_kind == "trim_no_trip") begin
      power_up(1'b0, ref_a_hz, 0.0, delay_ps);
      expect_lock(release_time, 32.0 * ref_a_hz, 1'b0, lock_us);
      expect_trim(0, 1'b1);
      expect_band(32.0 * ref_a_hz);
    end

    // ---- loss of lock on a reference step -------------------------------------
    else if (case_kind == "ref_step") begin
      power_up(1'b0, ref_a_hz, 0.0, delay_ps);
      expect_lock(release_time, 32.0 * ref_a_hz, 1'b0, lock_us);
      code = trims;
      source_a.frequency = 0.98 * ref_a_hz;
      start = $realtime;
      while (lock === 1'b1 && $realtime - start < 5.0 * US) #(1000);
      check(lock === 1'b0, "loss of lock", $sformatf("lock low %0.0f ns after the step", ($realtime - start) / 1000.0));
      expect_lock(start, 32.0 * 0.98 * ref_a_hz, 1'b0, lock_us);
      read_status(status);
      check(status[1] == 1'b1, "loss sticky", $sformatf("STATUS %b", status));
      check(trims > code, "calibration again", $sformatf("%0d trims before the step, %0d after", code, trims));
      expect_band(32.0 * 0.98 * ref_a_hz);
    end

    // ---- lock time-out with one band retry ------------------------------------
    else if (case_kind == "retry") begin
      if (!$value$plusargs("offset=%d", offset_arg)) $fatal(1, "retry needs +offset=");
      target = table_frequency(7, preset_v) *
               $sqrt(table_frequency(8, preset_v) / table_frequency(7, preset_v));
      power_up(1'b0, target / 32.0, 0.0, delay_ps);
      best = nearest_band(trimmed_code(), target);
      code = (offset_arg < 0) ? 15 : 7 + offset_arg;
      after_reset();
      write_register(3'd1, 8'h10 | code[7:0]);
      write_register(3'd0, 8'h01);
      start = $realtime;
      wait_error(start, 60.0, error_us);
      if (offset_arg == 2) begin
        check(lock === 1'b1 && band == code - 1, "lock after one retry",
              $sformatf("lock %0d band %0d from override %0d, nearest %0d", lock, band, code, best));
        if (lock === 1'b1) hold_lock(target, 1'b0);
      end else begin
        check(error_us > 0.0 && lock !== 1'b1, "cal_error after the time-out",
              $sformatf("cal_error %0d band %0d from override %0d, nearest %0d", cal_error, band, code, best));
        check(preset === 1'b1, "loop left open", $sformatf("preset %0d", preset));
        if (offset_arg < 0) check(band == 15, "no retry from band 15", $sformatf("band %0d", band));
      end
    end

    // ---- nearest-band tie rule, counts forced in the two fine windows ---------
    else if (case_kind == "tie") begin
      if (!$value$plusargs("upper=%d", offset_arg)) $fatal(1, "tie needs +upper=");
      power_up(1'b0, ref_a_hz, 0.0, delay_ps);
      wait (dut.state == ST_SEARCH && dut.fine && !dut.fine_upper);
      code = band;
      force count = 9'd258;
      wait (dut.fine_upper);
      force count = 9'(offset_arg);
      wait (dut.state != ST_SEARCH);
      #(1000);
      release count;
      #(30000);
      if (offset_arg == 254)
        check(band == code, "tie keeps the lower band",
              $sformatf("band %0d after misses of 2 and 2 on bands %0d and %0d", band, code, code + 1));
      else
        check(band == code + 1, "nearer upper band",
              $sformatf("band %0d after misses of 2 and %0d on bands %0d and %0d", band,
                        256 - offset_arg, code, code + 1));
      check(cal_error === 1'b0, "no cal_error", $sformatf("cal_error %0d", cal_error));
    end

    // ---- register block ---------------------------------------------------------
    else if (case_kind == "registers") begin
      power_up(1'b0, ref_a_hz, 0.0, delay_ps);
      expect_lock(release_time, 32.0 * ref_a_hz, 1'b0, lock_us);
      ok = 1'b1;
      write_register(3'd1, 8'hff);  read_register(3'd1, data); if (data != 8'h1f) ok = 0;
      write_register(3'd2, 8'hea);  read_register(3'd2, data); if (data != 8'h0a) ok = 0;
      write_register(3'd1, 8'h00);  read_register(3'd1, data); if (data != 8'h00) ok = 0;
      write_register(3'd2, 8'h00);  read_register(3'd2, data); if (data != 8'h00) ok = 0;
      write_register(3'd3, 8'hfc);  read_register(3'd3, data); if (data != 8'h0c) ok = 0;
      write_register(3'd3, 8'h0f);
      check(ok, "read back", "BAND_OVR, TAIL_OVR and TAIL_PRESET hold their bits, unused bits read 0");
      read_register(3'd6, data);
      check(data == {band, tail}, "RESULT", $sformatf("%h against band %0d tail %0d", data, band, tail));
      read_register(3'd7, data);
      check(data >= 8'd63 && data <= 8'd64, "COUNT", $sformatf("%0d, the last window's count over 2", data));
      code = icp;
      write_register(3'd4, 8'h0f);
      check(icp == 3'd7, "PUMP override", $sformatf("icp %0d with PUMP 0x0f", icp));
      write_register(3'd4, 8'h00);
      check(icp == code, "PUMP table", $sformatf("icp %0d after the override, table %0d", icp, code));
      write_register(3'd0, 8'h04);
      #(1.0 * US);
      read_status(status);
      check(lock === 1'b0 && preset === 1'b1 && status[7:5] == ST_OPEN, "loop open",
            $sformatf("lock %0d preset %0d state %0d", lock, preset, status[7:5]));
      start = $realtime;
      write_register(3'd0, 8'h00);
      expect_lock(start, 32.0 * ref_a_hz, 1'b0, lock_us);
      write_register(3'd5, 8'h0a);
      read_status(status);
      check(status[1] == 1'b0 && status[3] == 1'b0 && status[0] == 1'b1, "STATUS",
            $sformatf("%b after clearing the sticky bits", status));
    end

    // ---- reset ------------------------------------------------------------------
    else if (case_kind == "reset") begin
      power_up(1'b0, ref_a_hz, ref_b_hz, delay_ps);
      #(3.0 * US);
      for (int a = 0; a < 8; a++) begin
        reg_addr = a[2:0];
        #(1000);
        sample_unknowns();
      end
    end

    else $fatal(1, "unknown case %s", case_kind);

    finish_monitors();
  end

  // reset values keep the VCO running (tail non-zero, tail_fast high)
  initial begin
    #(RESET_TIME / 2);
    if (case_kind == "reset")
      check(tail != 4'd0 && tail_fast === 1'b1 && preset === 1'b1 && band == 4'd8 && lost_clr === 1'b0,
            "values in reset", $sformatf("tail %0d tail_fast %0d preset %0d band %0d lost_clr %0d",
                                         tail, tail_fast, preset, band, lost_clr));
  end

endmodule
