// yelring_seq: the start-up sequencer and lock detector, REF domain
// (architecture, Logic; design review R1, R3, R5; second review, cases 1 and 4).
//
//   RESET -> BIAS: bias EN, FAST and PRESET on; wait BIAS_OK (T_BIAS_TO: BIAS_FAIL)
//   BIAS  -> VCSET: PRESET on for T_VC so VC reaches VREF; M is taken here. FAST
//            stays on: BIAS_OK trips at about 80 % of the current, and NBIAS must
//            settle before its 11 kHz filter takes over (in the transistor loop,
//            FAST off at BIAS_OK left NBIAS 15 mV low and the ring 6 % slow for
//            tens of microseconds)
//   VCSET -> START: FAST off, ring and dividers released; T_RING for the first FB edges
//   START -> SEARCH: binary search from the MSB, each trial band settled for
//            T_SSETTLE and judged over one 16-cycle window: the bit is kept when
//            the window holds at most 16 FB edges (the ring is not fast)
//            (band override: the search is skipped and the override band used;
//            the VC window check and its one-band steps still follow)
//   SEARCH -> CLOSE: the final band is applied with the loop still open and
//            PRESET on, for T_CLOSE, so the ring and I_SUM settle on it before
//            the pumps start (a band change at the instant the pumps started
//            wound the integral path up by a quarter volt in the transistor loop)
//   CLOSE -> SETTLE: PRESET off, both pumps and vcwin on; after T_SETTLE,
//            ABOVE: band + 1, BELOW: band - 1, one band a step, at most
//            MAX_STEPS steps; a step past band 0 or 15 or one too many: NO_BAND.
//            A step opens the loop again: CLOSE for T_STEP, which also presets
//            VC back to VREF, then SETTLE
//   SETTLE -> ACQ: 16-cycle windows; LOCK_WINS good windows in a row grant LOCK.
//            Good: FB count 16 +- 1, no UP or DN at REF's falling edge and, for
//            the first lock after a search only, VC inside the window all along.
//            VC outside the window for a whole window before the first lock takes
//            a band step as in SETTLE. LOCK_TO_WINS windows without LOCK: LOCK_FAIL
//   ACQ   -> LOCKED: gate allowed. LOCK drops on a count off by more than one,
//            or UP/DN at the falling edge in PHASE_WINS windows in a row; VC
//            outside the window only sets WRONG_BAND (second review, case 1).
//   hold (reference lost, seen once REF runs again) -> HOLD: LOCK off, the gate
//            as it was; after T_REFBACK reference cycles -> GCLOSE -> VCSET
//            (second review, case 4)
//   N change -> GCLOSE (gate closed for T_GATE first) -> VCSET (R5)
//   standby -> STBY: ring parked, dividers reset, pumps off, PRESET on; on
//            release -> VCSET (or BIAS if BIAS_OK is low)
//   BIAS_FAIL, NO_BAND, LOCK_FAIL: flagged and held; standby or an N change
//            restarts the sequence, reset always does.
//
// Every control output is a register, so the analog blocks see no decoding
// glitches. Times are in REF cycles (20 ns).
module yelring_seq #(
    parameter int T_BIAS_TO    = 250,  // BIAS_OK timeout: 5 us (BIAS_OK is due in 1 us at tt)
    parameter int T_VC         = 48,   // VC preset: 0.96 us (hold settles to 10 mV in 0.6 us from 0 V)
    parameter int T_RING       = 4,    // ring start and the dividers' first edges
    parameter int T_SSETTLE    = 4,    // after a search band change: 2 for the FB count's synchroniser, 2 spare
    parameter int T_CLOSE      = 8,    // final band settled, loop open, before the pumps start: 160 ns
    parameter int T_STEP       = 24,   // after a one-band step: VC preset back to VREF (<= 0.3 V away), 0.48 us
    parameter int T_SETTLE     = 64,   // loop settle before the VC window check: 1.28 us (integral zero 0.2 MHz)
    parameter int MAX_STEPS    = 4,    // one-band steps allowed after the search
    parameter int LOCK_WINS    = 2,    // good windows in a row for LOCK
    parameter int PHASE_WINS   = 2,    // windows in a row with UP/DN at the falling edge to drop LOCK
    parameter int LOCK_TO_WINS = 16,   // windows allowed for LOCK: 5.12 us
    parameter int T_REFBACK    = 16,   // good reference cycles after a loss before the restart
    parameter int T_GATE       = 2,    // gate closed this long before a change (cgate needs 2 CK cycles)
    parameter int CW           = 8
) (
    input  logic          clk,         // REF
    input  logic          rst_n,       // REF-domain reset
    // synchronised inputs
    input  logic          bias_ok,
    input  logic          stby,        // standby: STBY_N low, or run_ok not yet set again
    input  logic          stby_n,      // synchronised STBY_N pin
    input  logic          run_ok,      // synchronised run_ok (cleared by STBY_N or RST_N low)
    input  logic          above,
    input  logic          below,
    input  logic          hold,        // reference-loss hold, from the FB domain
    input  logic [3:0]    m_cfg,       // synchronised M request
    input  logic          m_stable,    // m_cfg unchanged for a cycle
    input  logic          bovr_en,
    input  logic [3:0]    bovr,
    // counting window
    output logic          win_run,
    input  logic          win_done,
    input  logic [CW-1:0] win_cnt,
    input  logic          win_updn,
    input  logic          win_aany,
    input  logic          win_bany,
    input  logic          win_aall,
    input  logic          win_ball,
    // controls (registers)
    output logic          bias_en,
    output logic          fast,
    output logic          preset,
    output logic          osc_run,
    output logic          div_run,
    output logic          pumps_on,
    output logic          win_en,
    output logic          gate_ok,
    output logic          lock_q,
    output logic          run_set,     // sets run_ok: STBY_N seen high, ring parked
    output logic [3:0]    band,
    output logic [3:0]    m_use,
    // status
    output logic          no_band,
    output logic          lock_fail,
    output logic          bias_fail,
    output logic          wrong_band
);
    typedef enum logic [3:0] {
        S_RESET, S_BIAS, S_VCSET, S_START, S_SEARCH, S_CLOSE, S_SETTLE, S_ACQ, S_LOCKED,
        S_HOLD, S_GCLOSE, S_STBY, S_BIAS_FAIL, S_NO_BAND, S_LOCK_FAIL
    } state_t;

    localparam logic [CW-1:0] NWIN = CW'(16);   // REF cycles in a window

    state_t     st, st_n;
    logic [9:0] tmr, tmr_n;          // state timer, counts down to 0
    logic [1:0] sbit, sbit_n;        // search: bit under trial
    logic [2:0] steps, steps_n;      // one-band steps taken
    logic [1:0] good, good_n;        // good windows in a row
    logic [1:0] pbad, pbad_n;        // windows in a row with UP/DN at the falling edge
    logic [4:0] wins, wins_n;        // windows spent waiting for LOCK
    logic [3:0] band_n, m_use_n;
    logic       first_done, first_done_n;   // a lock was granted since the last search
    logic       no_band_n, lock_fail_n, bias_fail_n, wrong_band_n;

    // ---- decisions on a closed window ----
    logic cnt_ok, vc_in, m_valid, m_change;
    assign cnt_ok   = (win_cnt >= NWIN - 1) && (win_cnt <= NWIN + 1);
    assign vc_in    = !(win_aany || win_bany);
    assign m_valid  = (m_cfg >= 4'd6) && (m_cfg <= 4'd10);
    assign m_change = m_stable && m_valid && (m_cfg != m_use);

    // Timer loads, as 10-bit constants.
    localparam logic [9:0] L_BIAS    = 10'(T_BIAS_TO);
    localparam logic [9:0] L_VC      = 10'(T_VC);
    localparam logic [9:0] L_RING    = 10'(T_RING);
    localparam logic [9:0] L_SSETTLE = 10'(T_SSETTLE);
    localparam logic [9:0] L_CLOSE   = 10'(T_CLOSE);
    localparam logic [9:0] L_STEP    = 10'(T_STEP);
    localparam logic [9:0] L_SETTLE  = 10'(T_SETTLE);
    localparam logic [9:0] L_REFBACK = 10'(T_REFBACK);
    localparam logic [9:0] L_GATE    = 10'(T_GATE);

    // States that a standby request leaves for STBY: the ring runs (or, in
    // BIAS_FAIL, standby is the way to retry).
    logic stby_states, loop_states;
    assign stby_states = (st == S_START) || (st == S_SEARCH) || (st == S_CLOSE) ||
                         (st == S_SETTLE) ||
                         (st == S_ACQ) || (st == S_LOCKED) || (st == S_HOLD) ||
                         (st == S_GCLOSE) || (st == S_NO_BAND) || (st == S_LOCK_FAIL) ||
                         (st == S_BIAS_FAIL);
    // States with the loop closed, in which a reference-loss hold is taken up.
    assign loop_states = (st == S_SETTLE) || (st == S_ACQ) || (st == S_LOCKED) ||
                         (st == S_LOCK_FAIL);

    assign win_run  = ((st == S_SEARCH) && (tmr == '0)) || (st == S_ACQ) || (st == S_LOCKED);
    assign run_set  = stby_n && ((st == S_BIAS) || (st == S_VCSET) || (st == S_STBY));

    always_comb begin
        st_n         = st;
        tmr_n        = (tmr == '0) ? tmr : tmr - 1'b1;
        sbit_n       = sbit;
        steps_n      = steps;
        good_n       = good;
        pbad_n       = pbad;
        wins_n       = wins;
        band_n       = band;
        m_use_n      = m_use;
        first_done_n = first_done;
        no_band_n    = no_band;
        lock_fail_n  = lock_fail;
        bias_fail_n  = bias_fail;
        wrong_band_n = wrong_band;

        // M is taken only while the dividers are held in reset.
        if (!div_run && m_stable && m_valid) m_use_n = m_cfg;

        if (stby && stby_states) begin
            st_n = S_STBY;
        end else if (hold && loop_states) begin
            st_n  = S_HOLD;
            tmr_n = L_REFBACK;
        end else if (m_change && stby_states && st != S_GCLOSE && st != S_BIAS_FAIL) begin
            // Close the gate first when it may be open; otherwise restart at once.
            if (gate_ok) begin
                st_n  = S_GCLOSE;
                tmr_n = L_GATE;
            end else begin
                st_n  = S_VCSET;
                tmr_n = L_VC;
            end
        end else begin
            case (st)
                S_RESET: begin
                    st_n  = S_BIAS;
                    tmr_n = L_BIAS;
                end
                S_BIAS: begin
                    if (bias_ok) begin
                        st_n  = S_VCSET;
                        tmr_n = L_VC;
                    end else if (tmr == '0) begin
                        st_n        = S_BIAS_FAIL;
                        bias_fail_n = 1'b1;
                    end
                end
                S_VCSET: begin
                    if (tmr == '0 && !stby) begin
                        st_n  = S_START;
                        tmr_n = L_RING;
                    end
                end
                S_START: begin
                    if (tmr == '0) begin
                        first_done_n = 1'b0;
                        steps_n      = '0;
                        wrong_band_n = 1'b0;
                        if (bovr_en) begin
                            band_n = bovr;
                            st_n   = S_CLOSE;
                            tmr_n  = L_CLOSE;
                        end else begin
                            band_n = 4'b1000;
                            sbit_n = 2'd3;
                            st_n   = S_SEARCH;
                            tmr_n  = L_SSETTLE;
                        end
                    end
                end
                S_SEARCH: begin
                    if (win_done) begin
                        if (win_cnt > NWIN) band_n[sbit] = 1'b0;   // ring fast: drop the bit
                        if (sbit == 2'd0) begin
                            st_n  = S_CLOSE;
                            tmr_n = L_CLOSE;
                        end else begin
                            band_n[sbit - 1'b1] = 1'b1;
                            sbit_n = sbit - 1'b1;
                            tmr_n  = L_SSETTLE;
                        end
                    end
                end
                S_CLOSE: begin
                    if (tmr == '0) begin
                        st_n  = S_SETTLE;
                        tmr_n = L_SETTLE;
                    end
                end
                S_SETTLE: begin
                    if (tmr == '0) begin
                        if (above || below) begin
                            if (steps == 3'(MAX_STEPS) ||
                                (above && band == 4'd15) || (below && band == 4'd0)) begin
                                st_n      = S_NO_BAND;
                                no_band_n = 1'b1;
                            end else begin
                                band_n  = above ? band + 1'b1 : band - 1'b1;
                                steps_n = steps + 1'b1;
                                st_n    = S_CLOSE;
                                tmr_n   = L_STEP;
                            end
                        end else begin
                            st_n   = S_ACQ;
                            good_n = '0;
                            pbad_n = '0;
                            wins_n = '0;
                        end
                    end
                end
                S_ACQ: begin
                    if (win_done) begin
                        wins_n = wins + 1'b1;
                        if (cnt_ok && !win_updn && (first_done || vc_in)) begin
                            if (good == 2'(LOCK_WINS - 1)) begin
                                st_n         = S_LOCKED;
                                first_done_n = 1'b1;
                                pbad_n       = '0;
                            end else begin
                                good_n = good + 1'b1;
                            end
                        end else begin
                            good_n = '0;
                            if (!first_done && (win_aall || win_ball)) begin
                                // VC stayed outside the window: one band step, as in SETTLE.
                                if (steps == 3'(MAX_STEPS) ||
                                    (win_aall && band == 4'd15) || (win_ball && band == 4'd0)) begin
                                    st_n      = S_NO_BAND;
                                    no_band_n = 1'b1;
                                end else begin
                                    band_n  = win_aall ? band + 1'b1 : band - 1'b1;
                                    steps_n = steps + 1'b1;
                                    st_n    = S_CLOSE;
                                    tmr_n   = L_STEP;
                                end
                            end else if (wins == 5'(LOCK_TO_WINS - 1)) begin
                                st_n        = S_LOCK_FAIL;
                                lock_fail_n = 1'b1;
                            end
                        end
                    end
                end
                S_LOCKED: begin
                    if (win_done) begin
                        wrong_band_n = win_aall || win_ball;
                        pbad_n       = win_updn ? pbad + 1'b1 : '0;
                        if (!cnt_ok || (win_updn && pbad == 2'(PHASE_WINS - 1))) begin
                            st_n   = S_ACQ;      // frequency or phase lost: gate closes, relock
                            good_n = '0;
                            wins_n = '0;
                        end
                    end
                end
                S_HOLD: begin
                    if (tmr == '0) begin
                        if (gate_ok) begin
                            st_n  = S_GCLOSE;
                            tmr_n = L_GATE;
                        end else begin
                            st_n  = S_VCSET;
                            tmr_n = L_VC;
                        end
                    end
                end
                S_GCLOSE: begin
                    if (tmr == '0) begin
                        st_n  = S_VCSET;
                        tmr_n = L_VC;
                    end
                end
                S_STBY: begin
                    if (stby_n && run_ok) begin
                        if (bias_ok) begin
                            st_n  = S_VCSET;
                            tmr_n = L_VC;
                        end else begin
                            st_n  = S_BIAS;
                            tmr_n = L_BIAS;
                        end
                    end
                end
                S_BIAS_FAIL, S_NO_BAND, S_LOCK_FAIL: ;   // flagged; held until standby, N change or reset
                default: st_n = S_RESET;
            endcase
        end
    end

    // ---- controls decoded from the next state, registered ----
    // {bias_en, fast, preset, osc_run, div_run, pumps_on, win_en}
    function automatic logic [6:0] ctl(input state_t s);
        case (s)
            S_RESET:                                ctl = 7'b000_00_00;
            S_BIAS:                                 ctl = 7'b111_00_00;
            S_VCSET:                                ctl = 7'b111_00_00;
            S_STBY, S_BIAS_FAIL:                    ctl = 7'b101_00_00;
            S_START, S_SEARCH, S_CLOSE, S_NO_BAND:  ctl = 7'b101_11_00;
            S_SETTLE, S_ACQ, S_LOCKED, S_HOLD,
            S_GCLOSE, S_LOCK_FAIL:                  ctl = 7'b100_11_11;
            default:                                ctl = 7'b000_00_00;
        endcase
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st         <= S_RESET;
            tmr        <= '0;
            sbit       <= '0;
            steps      <= '0;
            good       <= '0;
            pbad       <= '0;
            wins       <= '0;
            band       <= '0;
            m_use      <= '0;
            first_done <= 1'b0;
            no_band    <= 1'b0;
            lock_fail  <= 1'b0;
            bias_fail  <= 1'b0;
            wrong_band <= 1'b0;
            {bias_en, fast, preset, osc_run, div_run, pumps_on, win_en} <= '0;
            gate_ok    <= 1'b0;
            lock_q     <= 1'b0;
        end else begin
            st         <= st_n;
            tmr        <= tmr_n;
            sbit       <= sbit_n;
            steps      <= steps_n;
            good       <= good_n;
            pbad       <= pbad_n;
            wins       <= wins_n;
            band       <= band_n;
            m_use      <= m_use_n;
            first_done <= first_done_n;
            no_band    <= no_band_n;
            lock_fail  <= lock_fail_n;
            bias_fail  <= bias_fail_n;
            wrong_band <= wrong_band_n;
            {bias_en, fast, preset, osc_run, div_run, pumps_on, win_en} <= ctl(st_n);
            // The gate may open only in LOCKED, and stays as it was through a hold.
            gate_ok    <= (st_n == S_LOCKED) || ((st_n == S_HOLD) && gate_ok);
            lock_q     <= (st_n == S_LOCKED);
        end
    end
endmodule
