module yelring_seq #(
    parameter int T_BIAS_TO    = 250,  // BIAS_OK 0.46 us at tt, 0.59 us at ss: 8x
    parameter int T_NBIAS      = 41,   // NBIAS to 0.5 mV 0.41 us after BIAS_OK at ss: 2x
    parameter int T_VC         = 36,   // hold preset 0 V to 10 mV: 0.50 us at ss, 0.56 at ss -40 C
    parameter int T_RING       = 4,    // ring restart 0.55 ns, first FB edge, count synchroniser
    parameter int T_WATCH      = 8,    // loss detector learns band 8's FB: 6 cycles at 0.74x REF
                                       // (band 15 fitting), and the count synchroniser
    parameter int T_TRIAL      = 4,    // trial band: count synchroniser 2, DAC 2
    parameter int T_CLOSE      = 8,    // final band before the pumps start: the trial wait, 2x
    parameter int T_STEP       = 36,   // preset back to VREF after a band step, as T_VC
    parameter int T_SETTLE     = 90,   // 3 time constants of the loop's 0.6 us slow pole
    parameter int T_EARLY      = 30,   // one time constant: VC past the window's edge by then
    parameter int T_OUTSIDE    = 16,   // and held there this long settles no further back
    parameter int LONG_KEEP    = 67,   // last trial over 64 cycles: kept up to 4.7 % fast, which
                                       // VC takes back within the window at bands 0 to 7
    parameter int MAX_STEPS    = 4,
    parameter int LOCK_WINS    = 2,
    parameter int PHASE_WINS   = 2,    // a single disturbed window is forgiven
    parameter int LOCK_TO_WINS = 16,   // 5.12 us
    parameter int T_REFBACK    = 16,   // reference back for 0.32 us before the restart
    parameter int MAX_HOLDS    = 2,    // holds without a lock between them: LOCK_FAIL
    parameter int T_GATE       = 2,    // cgate closes within two CK cycles
    parameter int W            = 8
) (
    input  logic         clk,
    input  logic         rst_n,

    input  logic         bias_ok,
    input  logic         stby,
    input  logic         stby_n,
    input  logic         run_ok,
    input  logic         above,
    input  logic         below,
    input  logic         hold,
    input  logic [3:0]   m_cfg,
    input  logic         m_stable,
    input  logic         bovr_en,
    input  logic [3:0]   bovr,

    output logic         win_run,
    output logic         long_window,
    input  logic         win_done,
    input  logic [W-1:0] win_count,
    input  logic         win_wide,
    input  logic         win_above_any,
    input  logic         win_below_any,
    input  logic         win_above_all,
    input  logic         win_below_all,

    output logic         bias_en,
    output logic         fast,
    output logic         preset,
    output logic         osc_run,
    output logic         div_run,
    output logic         pumps_on,
    output logic         win_en,
    output logic         gate_ok,
    output logic         lock_q,
    output logic         run_set,
    output logic [3:0]   band,
    output logic [3:0]   m_use,

    output logic [3:0]   flag_level,
    output logic [3:0]   flag_toggle
);
    typedef enum logic [3:0] {
        S_RESET, S_BIAS, S_VCSET, S_START, S_SEARCH, S_CLOSE, S_SETTLE, S_ACQ, S_LOCKED,
        S_HOLD, S_GCLOSE, S_STBY, S_BIAS_FAIL, S_NO_BAND, S_LOCK_FAIL
    } state_t;

    localparam logic [W-1:0] SHORT_KEEP = W'(16);
    localparam logic [9:0]   L_BIAS_TO  = 10'(T_BIAS_TO);
    localparam logic [9:0]   L_START_VC = 10'((T_VC > T_NBIAS) ? T_VC : T_NBIAS);
    localparam logic [9:0]   L_VC       = 10'(T_VC);
    localparam logic [9:0]   L_RING     = 10'((T_RING > T_WATCH) ? T_RING : T_WATCH);
    localparam logic [9:0]   L_TRIAL    = 10'(T_TRIAL);
    localparam logic [9:0]   L_CLOSE    = 10'(T_CLOSE);
    localparam logic [9:0]   L_STEP     = 10'(T_STEP);
    localparam logic [9:0]   L_SETTLE   = 10'(T_SETTLE);
    localparam logic [9:0]   L_EARLY    = 10'(T_SETTLE - T_EARLY);
    localparam logic [9:0]   L_REFBACK  = 10'(T_REFBACK);
    localparam logic [9:0]   L_GATE     = 10'(T_GATE);

    state_t     st, st_n;
    logic [9:0] timer, timer_n;
    logic [1:0] trial_bit, trial_bit_n;
    logic [2:0] steps, steps_n;
    logic [1:0] good, good_n;
    logic [1:0] phase_bad, phase_bad_n;
    logic [4:0] windows, windows_n;
    logic [3:0] band_n, m_use_n;
    logic       first_lock, first_lock_n;
    logic       wrong_band, wrong_band_n;
    logic [1:0] holds, holds_n;
    logic [4:0] outside, outside_n;
    logic       outside_above, outside_above_n;

    // window verdicts
    logic count_ok, vc_inside, fast_trial, m_change;
    assign count_ok   = (win_count >= SHORT_KEEP - 1) && (win_count <= SHORT_KEEP + 1);
    assign vc_inside  = !(win_above_any || win_below_any);
    assign fast_trial = long_window ? (win_count > W'(LONG_KEEP)) : (win_count > SHORT_KEEP);
    assign m_change   = m_stable && (m_cfg != m_use);

    // states left for standby, and those in which a reference-loss hold is taken up
    logic stby_states, loop_states;
    assign stby_states = (st == S_START) || (st == S_SEARCH) || (st == S_CLOSE) ||
                         (st == S_SETTLE) || (st == S_ACQ) || (st == S_LOCKED) ||
                         (st == S_HOLD) || (st == S_GCLOSE) || (st == S_NO_BAND) ||
                         (st == S_LOCK_FAIL) || (st == S_BIAS_FAIL);
    assign loop_states = (st == S_START) || (st == S_SEARCH) || (st == S_CLOSE) ||
                         (st == S_SETTLE) || (st == S_ACQ) || (st == S_LOCKED) ||
                         ((st == S_LOCK_FAIL) && (holds != 2'(MAX_HOLDS)));

    assign win_run     = ((st == S_SEARCH) && (timer == '0)) || (st == S_ACQ) || (st == S_LOCKED);
    assign long_window = (st == S_SEARCH) && (trial_bit == 2'd0);
    assign run_set     = stby_n && ((st == S_BIAS) || (st == S_VCSET) || (st == S_STBY));

    always_comb begin
        st_n         = st;
        timer_n      = (timer == '0) ? timer : timer - 1'b1;
        trial_bit_n  = trial_bit;
        steps_n      = steps;
        good_n       = good;
        phase_bad_n  = phase_bad;
        windows_n    = windows;
        band_n       = band;
        m_use_n      = m_use;
        first_lock_n = first_lock;
        wrong_band_n = wrong_band;
        holds_n      = holds;
        outside_n       = outside;
        outside_above_n = outside_above;

        // M is taken only while the dividers are held in reset
        if (!div_run && m_stable) m_use_n = m_cfg;

        if (stby && stby_states) begin
            st_n = S_STBY;
        end else if (hold && loop_states) begin
            // a hold in the search restarts it, so a reference gap is never read as a fast
            // band; FB more than twice REF during acquisition also reads as a hold
            st_n    = S_HOLD;
            timer_n = L_REFBACK;
            holds_n = (st == S_LOCKED) ? 2'd1 : holds + 1'b1;
        end else if (m_change && stby_states && st != S_GCLOSE && st != S_BIAS_FAIL) begin
            holds_n = '0;
            if (gate_ok) begin
                st_n    = S_GCLOSE;
                timer_n = L_GATE;
            end else begin
                st_n    = S_VCSET;
                timer_n = L_VC;
            end
        end else begin
            case (st)
                S_RESET: begin
                    st_n    = S_BIAS;
                    timer_n = L_BIAS_TO;
                end

                S_BIAS: begin
                    if (bias_ok) begin
                        st_n    = S_VCSET;
                        timer_n = L_START_VC;
                    end else if (timer == '0) begin
                        st_n = S_BIAS_FAIL;
                    end
                end

                S_VCSET: begin
                    if (timer == '0 && !stby) begin
                        st_n         = S_START;
                        timer_n      = L_RING;
                        band_n       = bovr_en ? bovr : 4'b1000;
                        trial_bit_n  = 2'd3;
                        steps_n      = '0;
                        first_lock_n = 1'b0;
                        wrong_band_n = 1'b0;
                    end
                end

                S_START: begin
                    if (timer == '0) begin
                        if (bovr_en) begin
                            st_n    = S_CLOSE;
                            timer_n = L_CLOSE;
                        end else begin
                            st_n = S_SEARCH;
                        end
                    end
                end

                // binary search from the MSB; a trial bit is dropped when the ring is fast
                S_SEARCH: begin
                    if (win_done) begin
                        if (fast_trial) band_n[trial_bit] = 1'b0;
                        if (trial_bit == 2'd0) begin
                            st_n    = S_CLOSE;
                            timer_n = L_CLOSE;
                        end else begin
                            band_n[trial_bit - 1'b1] = 1'b1;
                            trial_bit_n = trial_bit - 1'b1;
                            timer_n     = L_TRIAL;
                        end
                    end
                end

                S_CLOSE: begin
                    if (timer == '0) begin
                        st_n      = S_SETTLE;
                        timer_n   = L_SETTLE;
                        outside_n = '0;
                    end
                end

                // VC window check, one band a step; VC held past an edge steps early
                S_SETTLE: begin
                    if (!(above || below))
                        outside_n = '0;
                    else if (outside == '0 || outside_above != above) begin
                        outside_n       = 5'd1;
                        outside_above_n = above;
                    end else if (outside != 5'd31)
                        outside_n = outside + 1'b1;

                    if (timer == '0 || (timer <= L_EARLY && outside >= 5'(T_OUTSIDE) && (above || below))) begin
                        if (above || below) begin
                            if (steps == 3'(MAX_STEPS) ||
                                (above && band == 4'd15) || (below && band == 4'd0)) begin
                                st_n = S_NO_BAND;
                            end else begin
                                band_n  = above ? band + 1'b1 : band - 1'b1;
                                steps_n = steps + 1'b1;
                                st_n    = S_CLOSE;
                                timer_n = L_STEP;
                            end
                        end else begin
                            st_n        = S_ACQ;
                            good_n      = '0;
                            phase_bad_n = '0;
                            windows_n   = '0;
                        end
                    end
                end

                S_ACQ: begin
                    if (win_done) begin
                        windows_n = windows + 1'b1;
                        if (count_ok && !win_wide && (first_lock || vc_inside)) begin
                            if (good == 2'(LOCK_WINS - 1)) begin
                                st_n         = S_LOCKED;
                                first_lock_n = 1'b1;
                                phase_bad_n  = '0;
                                holds_n      = '0;
                            end else begin
                                good_n = good + 1'b1;
                            end
                        end else begin
                            good_n = '0;
                            if (!first_lock && (win_above_all || win_below_all)) begin
                                if (steps == 3'(MAX_STEPS) ||
                                    (win_above_all && band == 4'd15) ||
                                    (win_below_all && band == 4'd0)) begin
                                    st_n = S_NO_BAND;
                                end else begin
                                    band_n  = win_above_all ? band + 1'b1 : band - 1'b1;
                                    steps_n = steps + 1'b1;
                                    st_n    = S_CLOSE;
                                    timer_n = L_STEP;
                                end
                            end else if (windows == 5'(LOCK_TO_WINS - 1)) begin
                                st_n = S_LOCK_FAIL;
                            end
                        end
                    end
                end

                // VC outside the window only reports; count or phase drop LOCK
                S_LOCKED: begin
                    if (win_done) begin
                        wrong_band_n = win_above_all || win_below_all;
                        phase_bad_n  = win_wide ? phase_bad + 1'b1 : '0;
                        if (!count_ok || (win_wide && phase_bad == 2'(PHASE_WINS - 1))) begin
                            st_n      = S_ACQ;
                            good_n    = '0;
                            windows_n = '0;
                        end
                    end
                end

                S_HOLD: begin
                    if (timer == '0) begin
                        if (holds == 2'(MAX_HOLDS)) begin
                            st_n = S_LOCK_FAIL;
                        end else if (gate_ok) begin
                            st_n    = S_GCLOSE;
                            timer_n = L_GATE;
                        end else begin
                            st_n    = S_VCSET;
                            timer_n = L_VC;
                        end
                    end
                end

                S_GCLOSE: begin
                    if (timer == '0) begin
                        st_n    = S_VCSET;
                        timer_n = L_VC;
                    end
                end

                S_STBY: begin
                    holds_n = '0;
                    if (stby_n && run_ok) begin
                        if (bias_ok) begin
                            st_n    = S_VCSET;
                            timer_n = L_VC;
                        end else begin
                            st_n    = S_BIAS;
                            timer_n = L_BIAS_TO;
                        end
                    end
                end

                S_BIAS_FAIL, S_NO_BAND, S_LOCK_FAIL: ;
                default: st_n = S_RESET;
            endcase
        end
    end

    // {bias_en, fast, preset, osc_run, div_run, pumps_on, win_en}
    function automatic logic [6:0] controls(input state_t s);
        case (s)
            S_BIAS, S_VCSET:                        controls = 7'b111_00_00;
            S_STBY, S_BIAS_FAIL:                    controls = 7'b101_00_00;
            S_START, S_SEARCH, S_CLOSE, S_NO_BAND:  controls = 7'b101_11_00;
            S_SETTLE, S_ACQ, S_LOCKED, S_HOLD,
            S_GCLOSE, S_LOCK_FAIL:                  controls = 7'b100_11_11;
            default:                                controls = 7'b000_00_00;
        endcase
    endfunction

    logic [3:0] flag_level_n;
    assign flag_level_n = {wrong_band_n, st_n == S_BIAS_FAIL, st_n == S_LOCK_FAIL,
                           st_n == S_NO_BAND};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st          <= S_RESET;
            timer       <= '0;
            trial_bit   <= '0;
            steps       <= '0;
            good        <= '0;
            phase_bad   <= '0;
            windows     <= '0;
            band        <= '0;
            m_use       <= 4'd6;
            first_lock  <= 1'b0;
            wrong_band  <= 1'b0;
            holds       <= '0;
            outside     <= '0;
            outside_above <= 1'b0;
            {bias_en, fast, preset, osc_run, div_run, pumps_on, win_en} <= '0;
            gate_ok     <= 1'b0;
            lock_q      <= 1'b0;
            flag_level  <= '0;
            flag_toggle <= '0;
        end else begin
            st          <= st_n;
            timer       <= timer_n;
            trial_bit   <= trial_bit_n;
            steps       <= steps_n;
            good        <= good_n;
            phase_bad   <= phase_bad_n;
            windows     <= windows_n;
            band        <= band_n;
            m_use       <= m_use_n;
            first_lock  <= first_lock_n;
            wrong_band  <= wrong_band_n;
            holds       <= holds_n;
            outside     <= outside_n;
            outside_above <= outside_above_n;
            {bias_en, fast, preset, osc_run, div_run, pumps_on, win_en} <= controls(st_n);
            // the gate opens only in lock and stays as it was through a hold
            gate_ok     <= (st_n == S_LOCKED) || ((st_n == S_HOLD) && gate_ok);
            lock_q      <= (st_n == S_LOCKED);
            flag_level  <= flag_level_n;
            flag_toggle <= flag_toggle ^ (flag_level_n & ~flag_level);
        end
    end
endmodule
