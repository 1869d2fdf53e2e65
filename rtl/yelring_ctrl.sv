// yelring_ctrl: the PLL's control logic, first cut: start-up sequencer, lock and
// loss-of-lock detection, reference-loss detector and the output-gate rule
// (architecture, Logic). The register block (PCLK), REF-dead watching from PCLK
// and the self-test monitor come later; the inputs they will drive are pins now
// (m_cfg, gate_en, band_ovr_en, band_ovr) and mon_en is held at 0.
//
// Clock domains: REF (sequencer, windows), FB (FB edge count, reference-loss
// detector). Every crossing goes through yelring_sync or a Gray code. RST_N
// resets every flop asynchronously; each domain's release is synchronised.
//
// Combinational pin paths, which need no REF edge (second review, cases 3 and 5):
//   gate       = gate_en & STBY_N & RST_N & run_ok & gate_ok
//   osc_stby_n = STBY_N & RST_N & run_ok & osc_run
// run_ok is cleared at once by STBY_N or RST_N low and set again only by the
// sequencer, once it has seen STBY_N high and taken the ring through its
// restart. So a standby taken while the reference is dead keeps the ring parked
// and the gate closed after STBY_N returns, until the sequencer restarts.
module yelring_ctrl #(
    parameter int T_BIAS_TO    = 250,
    parameter int T_VC         = 48,
    parameter int T_RING       = 4,
    parameter int T_SSETTLE    = 4,
    parameter int T_CLOSE      = 8,
    parameter int T_STEP       = 24,
    parameter int T_SETTLE     = 64,
    parameter int MAX_STEPS    = 4,
    parameter int LOCK_WINS    = 2,
    parameter int PHASE_WINS   = 2,
    parameter int LOCK_TO_WINS = 16,
    parameter int T_REFBACK    = 16,
    parameter int T_GATE       = 2
) (
    input  logic       rst_n,        // RST_N pin
    input  logic       stby_n,       // STBY_N pin, active-low standby
    input  logic       ref_clk,      // REF, 50 MHz
    input  logic       fb_clk,       // FB, from divm
    input  logic [3:0] m_cfg,        // M = 6..10 (register later)
    input  logic       gate_en,      // gate enable (register later)
    input  logic       band_ovr_en,  // band override: skip the search (register later)
    input  logic [3:0] band_ovr,
    input  logic       bias_ok,      // bias: current within +-30 %
    input  logic       above,        // vcwin: VC > VREF + 0.15 V
    input  logic       below,        // vcwin: VC < VREF - 0.15 V
    input  logic       up,           // PFD
    input  logic       dn,           // PFD
    output logic       bias_en,      // bias EN
    output logic       fast,         // bias FAST (filter bypass at start-up)
    output logic       preset,       // hold PRESET: VC tied to VREF
    output logic       osc_stby_n,   // osc STBY_N
    output logic       div_rst_n,    // div2, divm RST_N
    output logic [3:0] band,         // osc B3..B0; also the chosen band (status)
    output logic [3:0] m_div,        // divm M3..M0
    output logic       prop_en,      // cp_prop EN
    output logic       int_en,       // cp_int EN
    output logic       win_en,       // vcwin EN
    output logic       gate,         // cgate EN
    output logic       mon_en,       // div16 EN (monitor: later)
    output logic       lock,
    output logic       lor,          // loss of reference, sticky
    output logic       fail,         // sticky: bias_fail | no_band | lock_fail
    output logic       no_band,
    output logic       lock_fail,
    output logic       bias_fail,
    output logic       wrong_band
);
    localparam int CW = 8;

    // ---- resets ----
    logic rst_ref_n, rst_fb_n;
    yelring_rstsync u_rst_ref (.clk(ref_clk), .arst_n(rst_n), .srst_n(rst_ref_n));
    yelring_rstsync u_rst_fb  (.clk(fb_clk),  .arst_n(rst_n), .srst_n(rst_fb_n));

    // ---- run_ok: cleared at once by standby or reset, set by the sequencer ----
    // (its D input is 0 unless the sequencer has seen STBY_N high for two cycles,
    // so the release of the clear does not meet a changing D, except after a
    // STBY_N pulse too short for the synchroniser, when the ring is parked anyway)
    logic run_ok, run_set, run_clr_n;
    assign run_clr_n = rst_n & stby_n;
    always_ff @(posedge ref_clk or negedge run_clr_n) begin
        if (!run_clr_n)   run_ok <= 1'b0;
        else if (run_set) run_ok <= 1'b1;
    end

    // ---- synchronisers into REF ----
    logic       bias_ok_s, above_s, below_s, stby_n_s, run_ok_s, hold_s, bovr_en_s;
    logic [3:0] m_cfg_s, m_cfg_d, bovr_s;
    logic       hold_q, prop_ok, lor_fb;

    yelring_sync #(.W(7)) u_sync_bits (
        .clk  (ref_clk),
        .rst_n(rst_ref_n),
        .d    ({bias_ok,   above,   below,   stby_n,   run_ok,   hold_q, band_ovr_en}),
        .q    ({bias_ok_s, above_s, below_s, stby_n_s, run_ok_s, hold_s, bovr_en_s})
    );
    yelring_sync #(.W(8)) u_sync_cfg (
        .clk  (ref_clk),
        .rst_n(rst_ref_n),
        .d    ({m_cfg,   band_ovr}),
        .q    ({m_cfg_s, bovr_s})
    );
    // M is a bus: it is used only once it has read the same for two cycles.
    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) m_cfg_d <= '0;
        else            m_cfg_d <= m_cfg_s;
    end

    // ---- UP and DN seen at REF's falling edge (lock detector) ----
    logic up_f, dn_f;
    always_ff @(negedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            up_f <= 1'b0;
            dn_f <= 1'b0;
        end else begin
            up_f <= up;
            dn_f <= dn;
        end
    end

    // ---- FB edge count, REF domain ----
    logic [CW-1:0] fb_cnt;
    yelring_fbcount #(.CW(CW)) u_fbcount (
        .fb_clk   (fb_clk),
        .rst_fb_n (rst_fb_n),
        .ref_clk  (ref_clk),
        .rst_ref_n(rst_ref_n),
        .cnt      (fb_cnt)
    );

    // ---- counting window ----
    logic          win_run, win_done, win_updn, win_aany, win_bany, win_aall, win_ball;
    logic [CW-1:0] win_cnt;
    yelring_lockdet #(.CW(CW)) u_lockdet (
        .clk      (ref_clk),
        .rst_n    (rst_ref_n),
        .run      (win_run),
        .fb_cnt   (fb_cnt),
        .up_f     (up_f),
        .dn_f     (dn_f),
        .above    (above_s),
        .below    (below_s),
        .done     (win_done),
        .cnt      (win_cnt),
        .updn     (win_updn),
        .above_any(win_aany),
        .below_any(win_bany),
        .above_all(win_aall),
        .below_all(win_ball)
    );

    // ---- sequencer ----
    logic osc_run, div_run, pumps_on, gate_ok, lock_q;
    yelring_seq #(
        .T_BIAS_TO   (T_BIAS_TO),
        .T_VC        (T_VC),
        .T_RING      (T_RING),
        .T_SSETTLE   (T_SSETTLE),
        .T_CLOSE     (T_CLOSE),
        .T_STEP      (T_STEP),
        .T_SETTLE    (T_SETTLE),
        .MAX_STEPS   (MAX_STEPS),
        .LOCK_WINS   (LOCK_WINS),
        .PHASE_WINS  (PHASE_WINS),
        .LOCK_TO_WINS(LOCK_TO_WINS),
        .T_REFBACK   (T_REFBACK),
        .T_GATE      (T_GATE),
        .CW          (CW)
    ) u_seq (
        .clk       (ref_clk),
        .rst_n     (rst_ref_n),
        .bias_ok   (bias_ok_s),
        .stby      (~run_ok_s | ~stby_n_s),
        .stby_n    (stby_n_s),
        .run_ok    (run_ok_s),
        .above     (above_s),
        .below     (below_s),
        .hold      (hold_s),
        .m_cfg     (m_cfg_s),
        .m_stable  (m_cfg_s == m_cfg_d),
        .bovr_en   (bovr_en_s),
        .bovr      (bovr_s),
        .win_run   (win_run),
        .win_done  (win_done),
        .win_cnt   (win_cnt),
        .win_updn  (win_updn),
        .win_aany  (win_aany),
        .win_bany  (win_bany),
        .win_aall  (win_aall),
        .win_ball  (win_ball),
        .bias_en   (bias_en),
        .fast      (fast),
        .preset    (preset),
        .osc_run   (osc_run),
        .div_run   (div_run),
        .pumps_on  (pumps_on),
        .win_en    (win_en),
        .gate_ok   (gate_ok),
        .lock_q    (lock_q),
        .run_set   (run_set),
        .band      (band),
        .m_use     (m_div),
        .no_band   (no_band),
        .lock_fail (lock_fail),
        .bias_fail (bias_fail),
        .wrong_band(wrong_band)
    );

    // ---- reference-loss detector, FB domain ----
    yelring_refloss u_refloss (
        .ref_clk  (ref_clk),
        .rst_ref_n(rst_ref_n),
        .fb_clk   (fb_clk),
        .rst_fb_n (rst_fb_n),
        .pumps_on (pumps_on),
        .prop_ok  (prop_ok),
        .hold_q   (hold_q),
        .lor      (lor_fb)
    );

    // ---- pins ----
    logic run_pins;   // no reset, no standby on the pin or pending
    assign run_pins   = rst_n & stby_n & run_ok;
    assign osc_stby_n = run_pins & osc_run;
    assign div_rst_n  = div_run;
    assign gate       = run_pins & gate_en & gate_ok;
    assign prop_en    = pumps_on & prop_ok;
    assign int_en     = pumps_on & ~hold_q;
    assign lock       = lock_q & ~hold_q;          // a reference loss clears LOCK at once
    assign lor        = lor_fb;
    assign fail       = bias_fail | no_band | lock_fail;
    assign mon_en     = 1'b0;
endmodule
