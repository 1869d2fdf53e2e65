module yelring_ctrl (
    input  logic       rst_n,
    input  logic       stby_n,
    input  logic       ref_clk,
    input  logic       fb_clk,
    input  logic       mon_clk,
    input  logic       pclk,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [2:0] paddr,
    input  logic [7:0] pwdata,
    input  logic       bias_ok,
    input  logic       above,
    input  logic       below,
    // each pulse is judged by its width, through upl and dnl
    // verilator lint_off UNUSEDSIGNAL
    input  logic       up,
    input  logic       dn,
    // verilator lint_on UNUSEDSIGNAL
    input  logic       upl,
    input  logic       dnl,
    output logic       bias_en,
    output logic       fast,
    output logic       preset,
    output logic       osc_stby_n,
    output logic       div_rst_n,
    output logic [3:0] band,
    output logic [3:0] m_div,
    output logic       prop_en,
    output logic       int_en,
    output logic       win_en,
    output logic       gate,
    output logic       mon_en,
    output logic       lock,
    output logic       lor,
    output logic       fail,
    output logic [7:0] prdata
);
    localparam int W = 8;

    // resets
    logic rst_ref_n, rst_fb_n;
    yelring_rstsync u_rst_ref (.clk(ref_clk), .arst_n(rst_n), .srst_n(rst_ref_n));
    yelring_rstsync u_rst_fb  (.clk(fb_clk),  .arst_n(rst_n), .srst_n(rst_fb_n));

    // run_ok: cleared at once by standby or reset, set again only by the sequencer
    logic run_ok, run_set, run_clr_n;
    assign run_clr_n = rst_n & stby_n;
    always_ff @(posedge ref_clk or negedge run_clr_n) begin
        if (!run_clr_n)   run_ok <= 1'b0;
        else if (run_set) run_ok <= 1'b1;
    end

    // reference beats for the watchers in PCLK and MON
    logic [5:0] ref_divider;
    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) ref_divider <= '0;
        else            ref_divider <= ref_divider + 1'b1;
    end

    // register block
    logic [3:0] m_cfg, bovr, flag_level, flag_toggle;
    logic       gate_en, bovr_en, st_request, lor_sticky, hold_q, hold_toggle;
    logic       st_served, st_stuck, st_wrong, st_band_wrong, mon_ref_dead;
    logic [11:0] st_count;

    yelring_regs u_regs (
        .pclk         (pclk),
        .rst_n        (rst_n),
        .psel         (psel),
        .penable      (penable),
        .pwrite       (pwrite),
        .paddr        (paddr),
        .pwdata       (pwdata),
        .prdata       (prdata),
        .m_cfg        (m_cfg),
        .gate_en      (gate_en),
        .bovr_en      (bovr_en),
        .bovr         (bovr),
        .st_request   (st_request),
        .mon_en       (mon_en),
        .lor          (lor_sticky),
        .fail         (fail),
        .lock         (lock),
        .hold         (hold_q),
        .hold_toggle  (hold_toggle),
        .flag_level   (flag_level),
        .flag_toggle  (flag_toggle),
        .band         (band),
        .ref_beat     (ref_divider[2]),
        .st_served    (st_served),
        .st_count     (st_count),
        .st_stuck     (st_stuck),
        .st_wrong     (st_wrong),
        .st_band_wrong(st_band_wrong),
        .mon_ref_dead (mon_ref_dead)
    );

    // crossings into REF; the buses are used once they read the same twice
    logic       bias_ok_s, above_s, below_s, stby_n_s, run_ok_s, hold_s, bovr_en_s;
    logic [3:0] m_cfg_s, m_cfg_last, bovr_s;

    yelring_sync #(.W(7)) u_sync_bits (
        .clk  (ref_clk),
        .rst_n(rst_ref_n),
        .d    ({bias_ok,   above,   below,   stby_n,   run_ok,   hold_q, bovr_en}),
        .q    ({bias_ok_s, above_s, below_s, stby_n_s, run_ok_s, hold_s, bovr_en_s})
    );
    yelring_sync #(.W(8)) u_sync_cfg (
        .clk  (ref_clk),
        .rst_n(rst_ref_n),
        .d    ({m_cfg,   bovr}),
        .q    ({m_cfg_s, bovr_s})
    );
    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) m_cfg_last <= 4'd6;
        else            m_cfg_last <= m_cfg_s;
    end

    // FB edges and wide PFD pulses, seen from REF
    logic [W-1:0] fb_count;
    logic         wide;

    yelring_edgecount #(.W(W)) u_fb_count (
        .edge_clk  (fb_clk),
        .edge_rst_n(rst_fb_n),
        .clk       (ref_clk),
        .rst_n     (rst_ref_n),
        .count     (fb_count)
    );

    yelring_widecatch u_wide (
        .rst_n    (rst_n),
        .upl      (upl),
        .dnl      (dnl),
        .clk      (ref_clk),
        .clk_rst_n(rst_ref_n),
        .wide     (wide)
    );

    // counting window
    logic         win_run, long_window, win_done, win_wide;
    logic         win_above_any, win_below_any, win_above_all, win_below_all;
    logic [W-1:0] win_count;

    yelring_window #(.W(W)) u_window (
        .clk        (ref_clk),
        .rst_n      (rst_ref_n),
        .run        (win_run),
        .long_window(long_window),
        .fb_count   (fb_count),
        .wide       (wide),
        .above      (above_s),
        .below      (below_s),
        .done       (win_done),
        .count      (win_count),
        .wide_seen  (win_wide),
        .above_any  (win_above_any),
        .below_any  (win_below_any),
        .above_all  (win_above_all),
        .below_all  (win_below_all)
    );

    // sequencer
    logic osc_run, div_run, pumps_on, gate_ok, lock_q;

    yelring_seq #(.W(W)) u_seq (
        .clk          (ref_clk),
        .rst_n        (rst_ref_n),
        .bias_ok      (bias_ok_s),
        .stby         (~run_ok_s | ~stby_n_s),
        .stby_n       (stby_n_s),
        .run_ok       (run_ok_s),
        .above        (above_s),
        .below        (below_s),
        .hold         (hold_s),
        .m_cfg        (m_cfg_s),
        .m_stable     (m_cfg_s == m_cfg_last),
        .bovr_en      (bovr_en_s),
        .bovr         (bovr_s),
        .win_run      (win_run),
        .long_window  (long_window),
        .win_done     (win_done),
        .win_count    (win_count),
        .win_wide     (win_wide),
        .win_above_any(win_above_any),
        .win_below_any(win_below_any),
        .win_above_all(win_above_all),
        .win_below_all(win_below_all),
        .bias_en      (bias_en),
        .fast         (fast),
        .preset       (preset),
        .osc_run      (osc_run),
        .div_run      (div_run),
        .pumps_on     (pumps_on),
        .win_en       (win_en),
        .gate_ok      (gate_ok),
        .lock_q       (lock_q),
        .run_set      (run_set),
        .band         (band),
        .m_use        (m_div),
        .flag_level   (flag_level),
        .flag_toggle  (flag_toggle)
    );

    // reference loss, FB domain
    logic prop_ok;

    yelring_refloss u_refloss (
        .ref_clk    (ref_clk),
        .rst_ref_n  (rst_ref_n),
        .fb_clk     (fb_clk),
        .rst_fb_n   (rst_fb_n),
        .div_run    (div_run),
        .pumps_on   (pumps_on),
        .prop_ok    (prop_ok),
        .hold       (hold_q),
        .hold_toggle(hold_toggle)
    );

    // self-test monitor
    yelring_monitor u_monitor (
        .ref_clk   (ref_clk),
        .rst_ref_n (rst_ref_n),
        .mon_clk   (mon_clk),
        .mon_clr_n (rst_n & mon_en),
        .request   (st_request),
        .m_use     (m_div),
        .above     (above_s),
        .below     (below_s),
        .wrong_band(flag_level[3]),
        .ref_beat  (ref_divider[5]),
        .served    (st_served),
        .count     (st_count),
        .stuck     (st_stuck),
        .wrong     (st_wrong),
        .band_wrong(st_band_wrong),
        .ref_dead  (mon_ref_dead)
    );

    // pins: standby and reset act at once, with no clock edge
    logic running;
    assign running    = rst_n & stby_n & run_ok;
    assign osc_stby_n = running & osc_run;
    assign div_rst_n  = div_run;
    assign gate       = running & gate_en & gate_ok;
    assign prop_en    = running & pumps_on & prop_ok;
    assign int_en     = running & pumps_on & ~hold_q;
    assign lock       = running & lock_q & ~hold_q;
    assign lor        = lor_sticky | hold_q;
endmodule
