// ----------------------------------------------------------------------------
// pll_ctrl.sv  Kisora calibration sequencer, lock detector and registers
// ----------------------------------------------------------------------------

module pll_ctrl (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       reg_wr,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    input  logic [8:0] count,
    input  logic       amp_low,
    input  logic       slip,
    input  logic       ref_lost,
    input  logic       strap,

    output logic       cnt_en,
    output logic       cnt_clr,
    output logic       lost_clr,
    output logic       tail_fast,
    output logic [3:0] band,
    output logic [3:0] tail,
    output logic [2:0] icp,
    output logic       preset,
    output logic       ref_sel,
    output logic       lock,
    output logic       cal_error
);

  `include "pump_codes.svh"

  // ==========================================================================
  // Constants
  // ==========================================================================

  // cycles of clk
  localparam int PRESET_WAIT  = 128;
  localparam int TRIM_STEP    = 16;
  localparam int TRIM_HOLD    = 32;    // two trim steps
  localparam int CLEAR_CYCLES = 8;
  localparam int COARSE_WIN   = 128;
  localparam int FINE_WIN     = 256;
  localparam int LOCK_WIN     = 128;
  localparam int SETTLE_WAIT  = 64;
  localparam int LOCK_TRIES   = 4;

  // Largest miss of the chosen band, in counts of a 256-cycle window. Three
  // counts keep a target halfway between two bands inside it at the widest
  // band step. A target beyond an end band's reach that still passes fails
  // the lock time-out instead, and that raises cal_error in band 0 or 15.
  localparam int CAL_LIMIT    = 3;

  localparam logic [3:0] BAND_START  = 4'd8;
  localparam logic [3:0] TAIL_RESET  = 4'd15;

  // sequencer states, also STATUS[7:5]
  localparam logic [2:0] ST_PRESET   = 3'd0;
  localparam logic [2:0] ST_TRIM     = 3'd1;
  localparam logic [2:0] ST_SEARCH   = 3'd2;
  localparam logic [2:0] ST_CLOSE    = 3'd3;
  localparam logic [2:0] ST_TRACK    = 3'd4;
  localparam logic [2:0] ST_REPRESET = 3'd5;
  localparam logic [2:0] ST_OPEN     = 3'd6;
  localparam logic [2:0] ST_ERROR    = 3'd7;

  // counting window phases
  localparam logic [1:0] PH_CLEAR    = 2'd0;
  localparam logic [1:0] PH_COUNT    = 2'd1;
  localparam logic [1:0] PH_HOLD     = 2'd2;

  // ==========================================================================
  // Reset and input synchronisers
  // ==========================================================================

  logic [1:0] reset_pipe;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign rst_sync_n = reset_pipe[1];

  logic amp_low_sync, slip_sync, ref_lost_sync;

  pll_sync sync_amp  (.clk(clk), .rst_n(rst_sync_n), .d(amp_low),  .q(amp_low_sync));
  pll_sync sync_slip (.clk(clk), .rst_n(rst_sync_n), .d(slip),     .q(slip_sync));
  pll_sync sync_lost (.clk(clk), .rst_n(rst_sync_n), .d(ref_lost), .q(ref_lost_sync));

  // ==========================================================================
  // Registers
  // ==========================================================================

  logic       loop_open;
  logic       band_ovr_en, tail_ovr_en, pump_ovr_en;
  logic [3:0] band_ovr, tail_ovr, tail_preset;
  logic [2:0] pump_ovr;

  logic       ref_flip;
  logic       sticky_loss, sticky_lost;
  logic       lock_q, cal_error_q, trim_flag;
  logic [2:0] state;
  logic [3:0] band_q, tail_q;
  logic [8:0] last_count;

  wire [7:0] count_upper = last_count[8:1];

  wire write_ctrl   = reg_wr && (reg_addr == 3'd0);
  wire write_status = reg_wr && (reg_addr == 3'd5);

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      loop_open   <= 1'b0;
      band_ovr_en <= 1'b0;
      band_ovr    <= 4'd0;
      tail_ovr_en <= 1'b0;
      tail_ovr    <= 4'd0;
      tail_preset <= TAIL_RESET;
      pump_ovr_en <= 1'b0;
      pump_ovr    <= 3'd0;
    end else if (reg_wr) begin
      case (reg_addr)
        3'd0: loop_open <= reg_wdata[2];
        3'd1: {band_ovr_en, band_ovr} <= reg_wdata[4:0];
        3'd2: {tail_ovr_en, tail_ovr} <= reg_wdata[4:0];
        3'd3: tail_preset <= reg_wdata[3:0];
        3'd4: {pump_ovr_en, pump_ovr} <= reg_wdata[3:0];
        default: ;
      endcase
    end
  end

  always_comb begin
    case (reg_addr)
      3'd0:    reg_rdata = {5'd0, loop_open, ref_sel, 1'b0};
      3'd1:    reg_rdata = {3'd0, band_ovr_en, band_ovr};
      3'd2:    reg_rdata = {3'd0, tail_ovr_en, tail_ovr};
      3'd3:    reg_rdata = {4'd0, tail_preset};
      3'd4:    reg_rdata = {4'd0, pump_ovr_en, pump_ovr};
      3'd5:    reg_rdata = {state, trim_flag, sticky_lost, cal_error_q, sticky_loss, lock_q};
      3'd6:    reg_rdata = {band_q, tail_q};
      default: reg_rdata = count_upper;
    endcase
  end

  // ==========================================================================
  // Sequencer
  // ==========================================================================

  logic [1:0] phase;
  logic [8:0] timer;
  logic [1:0] bit_index;
  logic [3:0] sar;
  logic       fine, fine_upper;
  logic [8:0] lower_miss;
  logic [3:0] tail_start;
  logic       trip_seen, trim_hold;
  logic [2:0] tries;
  logic       retried;
  logic       window_slip;
  logic [1:0] lost_holdoff;

  // window decode
  wire        windowing   = (state == ST_SEARCH) || (state == ST_TRACK);
  wire [8:0]  window_len  = (state == ST_SEARCH && fine) ? 9'(FINE_WIN) :
                            (state == ST_SEARCH)         ? 9'(COARSE_WIN) : 9'(LOCK_WIN);
  wire        window_done = windowing && (phase == PH_HOLD) && (timer == 9'd1);

  wire signed [9:0] miss     = $signed({1'b0, count}) - $signed({1'b0, window_len});
  wire        [8:0] miss_abs = miss[9] ? 9'(-miss) : 9'(miss);
  wire        too_fast       = !miss[9] && (miss != 10'sd0);

  wire [3:0]  trial       = sar | (4'd1 << bit_index);
  wire [3:0]  sar_next    = too_fast ? trial : sar;
  wire [3:0]  lower_band  = (sar_next == 4'd15) ? 4'd14 : sar_next;

  // tail code held through the preset
  wire [3:0]  preset_code = tail_ovr_en ? tail_ovr : tail_start;

  // restart causes
  wire lost_event   = ref_lost_sync && (lost_holdoff == 2'd0);
  wire sel_written  = write_ctrl && (reg_wdata[1] != ref_sel);
  wire lock_lost    = lock_q && (state == ST_TRACK) &&
                      (slip_sync || (window_done && miss_abs >= 9'd2));
  wire restart      = lost_event || lock_lost || (write_ctrl && reg_wdata[0]) || sel_written;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state        <= ST_PRESET;
      phase        <= PH_CLEAR;
      timer        <= 9'd0;
      band_q       <= BAND_START;
      tail_q       <= TAIL_RESET;
      tail_start   <= TAIL_RESET;
      tail_fast    <= 1'b1;
      preset       <= 1'b1;
      cnt_en       <= 1'b0;
      cnt_clr      <= 1'b1;
      lost_clr     <= 1'b0;
      ref_flip     <= 1'b0;
      lock_q       <= 1'b0;
      cal_error_q  <= 1'b0;
      trim_flag    <= 1'b0;
      sticky_loss  <= 1'b0;
      sticky_lost  <= 1'b0;
      bit_index    <= 2'd3;
      sar          <= 4'd0;
      fine         <= 1'b0;
      fine_upper   <= 1'b0;
      lower_miss   <= 9'd0;
      trip_seen    <= 1'b0;
      trim_hold    <= 1'b0;
      tries        <= 3'd0;
      retried      <= 1'b0;
      window_slip  <= 1'b0;
      lost_holdoff <= 2'd0;
      last_count   <= 9'd0;
    end else begin
      lost_clr <= 1'b0;
      if (lost_holdoff != 2'd0) lost_holdoff <= lost_holdoff - 2'd1;

      // sticky status, write one to clear
      if (write_status && reg_wdata[1]) sticky_loss <= 1'b0;
      if (write_status && reg_wdata[3]) sticky_lost <= 1'b0;

      if (window_done) last_count <= count;

      if (restart) begin
        // A lost reference moves ref_sel to the input refmux now runs on and
        // clears ref_lost on the same edge, so the pick never returns to the
        // dead input. The holdoff covers the synchroniser's stale samples.
        if (lost_event) begin
          ref_flip     <= ~ref_flip;
          lost_clr     <= 1'b1;
          sticky_lost  <= 1'b1;
          lost_holdoff <= 2'd3;
        end else if (sel_written) begin
          ref_flip <= reg_wdata[1] ^ strap;
        end
        if (lock_lost) sticky_loss <= 1'b1;

        state       <= ST_PRESET;
        phase       <= PH_CLEAR;
        timer       <= 9'd0;
        band_q      <= BAND_START;
        tail_q      <= tail_ovr_en ? tail_ovr : tail_preset;
        tail_start  <= tail_preset;
        tail_fast   <= 1'b1;
        preset      <= 1'b1;
        cnt_en      <= 1'b0;
        cnt_clr     <= 1'b1;
        lock_q      <= 1'b0;
        cal_error_q <= 1'b0;
        trim_flag   <= 1'b0;
        retried     <= 1'b0;
      end else begin

        // counting window
        if (windowing) begin
          case (phase)
            PH_CLEAR: begin
              if (timer == 9'(CLEAR_CYCLES - 1)) begin
                phase   <= PH_COUNT;
                timer   <= 9'd0;
                cnt_clr <= 1'b0;
                cnt_en  <= 1'b1;
              end else begin
                timer <= timer + 9'd1;
              end
            end
            PH_COUNT: begin
              if (timer == window_len - 9'd1) begin
                phase  <= PH_HOLD;
                timer  <= 9'd0;
                cnt_en <= 1'b0;
              end else begin
                timer <= timer + 9'd1;
              end
            end
            default: begin
              if (window_done) begin
                phase   <= PH_CLEAR;
                timer   <= 9'd0;
                cnt_clr <= 1'b1;
              end else begin
                timer <= timer + 9'd1;
              end
            end
          endcase
        end

        case (state)

          // ---- vctrl preset, band 8, preset or override tail code ----------
          ST_PRESET: begin
            if (tail_q != preset_code) begin
              // A TAIL_OVR write during the preset starts the wait again, so
              // the new code settles through the bypass like the trim's.
              tail_q <= preset_code;
              timer  <= 9'd0;
            end else if (timer == 9'(PRESET_WAIT - 1)) begin
              timer <= 9'd0;
              if (tail_ovr_en) begin
                tail_fast <= 1'b0;
                state     <= ST_SEARCH;
              end else begin
                trip_seen <= 1'b0;
                trim_hold <= 1'b0;
                state     <= ST_TRIM;
              end
              bit_index <= 2'd3;
              sar       <= 4'd0;
              fine      <= 1'b0;
            end else begin
              timer <= timer + 9'd1;
            end
          end

          // ---- tail trim, one code down every 16 cycles --------------------
          ST_TRIM: begin
            timer <= timer + 9'd1;

            // Behind the gate-line filter the tail takes about 1 ms to follow
            // a code, so tail_fast stays high for two more trim steps after
            // the last code change and falls as the search starts.
            if (trim_hold) begin
              if (timer == 9'(TRIM_HOLD - 1)) begin
                timer     <= 9'd0;
                tail_fast <= 1'b0;
                state     <= ST_SEARCH;
              end
            end else begin
              if (timer == 9'(TRIM_STEP - 2)) trip_seen <= amp_low_sync;
              if (timer == 9'(TRIM_STEP - 1)) begin
                timer <= 9'd0;
                if (trip_seen && amp_low_sync) begin
                  if (tail_q == tail_start) trim_flag <= 1'b1;
                  else                      tail_q    <= tail_q + 4'd1;
                  trim_hold <= 1'b1;
                end else if (tail_q == 4'd0) begin
                  trim_flag <= 1'b1;
                  trim_hold <= 1'b1;
                end else begin
                  tail_q <= tail_q - 4'd1;
                end
              end
            end
          end

          // ---- band search at the trimmed code -----------------------------
          ST_SEARCH: begin
            if (band_ovr_en) begin
              band_q <= band_ovr;
              phase  <= PH_CLEAR;
              timer  <= 9'd0;
              cnt_en <= 1'b0;
              preset <= loop_open;
              state  <= loop_open ? ST_OPEN : ST_CLOSE;
            end else if (!fine) begin
              if (phase == PH_CLEAR && timer == 9'd0) band_q <= trial;
              if (window_done) begin
                sar <= sar_next;
                if (bit_index == 2'd0) begin
                  fine       <= 1'b1;
                  fine_upper <= 1'b0;
                  band_q     <= lower_band;
                end else begin
                  bit_index <= bit_index - 2'd1;
                end
              end
            end else if (window_done) begin
              if (!fine_upper) begin
                // lower bracketing band measured, try the upper one
                lower_miss <= miss_abs;
                fine_upper <= 1'b1;
                band_q     <= band_q + 4'd1;
              end else begin
                // nearest band, a tie keeps the lower code
                if (miss_abs >= lower_miss) band_q <= band_q - 4'd1;
                if ((miss_abs < lower_miss ? miss_abs : lower_miss) > 9'(CAL_LIMIT)) begin
                  cal_error_q <= 1'b1;
                  state       <= ST_ERROR;
                end else begin
                  preset <= loop_open;
                  state  <= loop_open ? ST_OPEN : ST_CLOSE;
                end
                phase   <= PH_CLEAR;
                timer   <= 9'd0;
                cnt_clr <= 1'b1;
              end
            end
          end

          // ---- preset released, pump on, settle ----------------------------
          ST_CLOSE: begin
            if (timer == 9'(SETTLE_WAIT - 1)) begin
              timer       <= 9'd0;
              phase       <= PH_CLEAR;
              tries       <= 3'd0;
              window_slip <= 1'b0;
              state       <= ST_TRACK;
            end else begin
              timer <= timer + 9'd1;
            end
          end

          // ---- lock detector -----------------------------------------------
          ST_TRACK: begin
            if (slip_sync) window_slip <= 1'b1;
            if (loop_open) begin
              lock_q <= 1'b0;
              preset <= 1'b1;
              cnt_en <= 1'b0;
              state  <= ST_OPEN;
            end else if (window_done) begin
              window_slip <= 1'b0;
              if (!lock_q) begin
                if (miss_abs <= 9'd1 && !window_slip && !slip_sync) begin
                  lock_q <= 1'b1;
                end else if (tries == 3'(LOCK_TRIES - 1)) begin
                  // lock time-out, one band step toward the count error
                  if (retried || band_q == 4'd0 || band_q == 4'd15) begin
                    cal_error_q <= 1'b1;
                    state       <= ST_ERROR;
                  end else begin
                    band_q  <= too_fast ? band_q + 4'd1 : band_q - 4'd1;
                    retried <= 1'b1;
                    state   <= ST_REPRESET;
                  end
                  preset <= 1'b1;
                  timer  <= 9'd0;
                end else begin
                  tries <= tries + 3'd1;
                end
              end
            end
          end

          // ---- vctrl preset again before a retried band --------------------
          ST_REPRESET: begin
            if (timer == 9'(PRESET_WAIT - 1)) begin
              timer  <= 9'd0;
              preset <= 1'b0;
              state  <= ST_CLOSE;
            end else begin
              timer <= timer + 9'd1;
            end
          end

          // ---- loop held open from CTRL ------------------------------------
          ST_OPEN: begin
            if (!loop_open) begin
              timer  <= 9'd0;
              preset <= 1'b0;
              state  <= ST_CLOSE;
            end
          end

          // ---- calibration failed, loop open until a restart ---------------
          default: begin
            preset <= 1'b1;
            cnt_en <= 1'b0;
          end

        endcase
      end
    end
  end

  // ==========================================================================
  // Outputs
  // ==========================================================================

  assign band      = band_q;
  assign tail      = tail_q;
  assign icp       = pump_ovr_en ? pump_ovr : pump_code(band_q);
  assign ref_sel   = strap ^ ref_flip;
  assign lock      = lock_q & ~ref_lost;
  assign cal_error = cal_error_q;

endmodule
