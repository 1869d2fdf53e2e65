module yelring_regs #(
    parameter int T_REFDEAD = 64    // PCLK cycles with no reference beat: 2.56 us at 25 MHz
) (
    input  logic        pclk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [2:0]  paddr,
    input  logic [7:0]  pwdata,
    output logic [7:0]  prdata,

    output logic [3:0]  m_cfg,
    output logic        gate_en,
    output logic        bovr_en,
    output logic [3:0]  bovr,
    output logic        st_request,
    output logic        mon_en,
    output logic        lor,
    output logic        fail,

    input  logic        lock,
    input  logic        hold,
    input  logic        hold_toggle,
    input  logic [3:0]  flag_level,
    input  logic [3:0]  flag_toggle,
    input  logic [3:0]  band,
    input  logic        ref_beat,
    input  logic        st_served,
    input  logic [11:0] st_count,
    input  logic        st_stuck,
    input  logic        st_wrong,
    input  logic        st_band_wrong,
    input  logic        mon_ref_dead
);
    localparam logic [2:0] A_CTRL     = 3'd0;
    localparam logic [2:0] A_BOVR     = 3'd1;
    localparam logic [2:0] A_STATUS   = 3'd2;
    localparam logic [2:0] A_SELFTEST = 3'd3;
    localparam logic [2:0] A_BAND     = 3'd4;
    localparam logic [2:0] A_MONLO    = 3'd5;
    localparam logic [2:0] A_MONHI    = 3'd6;

    logic rst_p_n;
    yelring_rstsync u_rst (
        .clk   (pclk),
        .arst_n(rst_n),
        .srst_n(rst_p_n)
    );

    // crossings into PCLK
    logic       lock_s, hold_s, hold_toggle_s, beat_s, served_s, mon_dead_s;
    logic [3:0] level_s, toggle_s, band_s;
    yelring_sync #(.W(18)) u_sync (
        .clk  (pclk),
        .rst_n(rst_p_n),
        .d    ({lock,   hold,   hold_toggle,   flag_level, flag_toggle, ref_beat, st_served,
                mon_ref_dead, band}),
        .q    ({lock_s, hold_s, hold_toggle_s, level_s,    toggle_s,    beat_s,   served_s,
                mon_dead_s,   band_s})
    );

    logic       hold_toggle_last, beat_last;
    logic [3:0] toggle_last, band_last, band_p;
    logic [6:0] idle;
    logic       ref_dead;

    always_ff @(posedge pclk or negedge rst_p_n) begin
        if (!rst_p_n) begin
            hold_toggle_last <= 1'b0;
            toggle_last      <= '0;
            beat_last        <= 1'b0;
            band_last        <= '0;
            band_p           <= '0;
            idle             <= '0;
            ref_dead         <= 1'b0;
        end else begin
            hold_toggle_last <= hold_toggle_s;
            toggle_last      <= toggle_s;
            beat_last        <= beat_s;
            band_last        <= band_s;
            if (band_s == band_last) band_p <= band_s;
            if (beat_s != beat_last)             idle <= '0;
            else if (idle != 7'(T_REFDEAD))      idle <= idle + 1'b1;
            ref_dead <= (beat_s == beat_last) && (idle == 7'(T_REFDEAD));
        end
    end

    // register port
    logic write, start, m_ok;
    logic [7:0] wdata;
    assign write = psel && penable && pwrite;
    assign wdata = pwdata;
    assign start = write && (paddr == A_CTRL) && wdata[6];
    assign m_ok  = (wdata[3:0] >= 4'd6) && (wdata[3:0] <= 4'd10);

    // sticky status: {m_err, wrong_band, bias_fail, lock_fail, no_band, ref_dead, lor}
    logic [7:1] status, status_set, status_clear, status_n;
    logic       m_err_set;
    assign m_err_set    = write && (paddr == A_CTRL) && !m_ok;
    assign status_set   = {m_err_set,
                           (level_s | (toggle_s ^ toggle_last)),
                           ref_dead,
                           hold_s | (hold_toggle_s ^ hold_toggle_last)};
    assign status_clear = (write && (paddr == A_STATUS)) ? wdata[7:1] : '0;
    assign status_n     = (status & ~status_clear) | status_set;

    // self-test: {deadref, wrong_band, wrong, stuck, done}
    logic [4:0]  selftest, selftest_set, selftest_clear;
    logic        busy, finish, dead;
    logic [11:0] st_count_p;
    assign dead           = ref_dead || mon_dead_s;
    assign finish         = busy && !start && (served_s == st_request);
    assign selftest_clear = start ? 5'b11111 :
                            (write && (paddr == A_SELFTEST)) ? wdata[4:0] : '0;
    assign selftest_set   = (busy && !start && dead) ? 5'b10001 :
                            finish ? {1'b0, st_band_wrong, st_wrong, st_stuck, 1'b1} : '0;

    always_ff @(posedge pclk or negedge rst_p_n) begin
        if (!rst_p_n) begin
            m_cfg      <= 4'd6;
            gate_en    <= 1'b0;
            bovr_en    <= 1'b0;
            bovr       <= '0;
            st_request <= 1'b0;
            busy       <= 1'b0;
            status     <= '0;
            selftest   <= '0;
            st_count_p <= '0;
            fail       <= 1'b0;
        end else begin
            if (write && paddr == A_CTRL) begin
                if (m_ok) m_cfg <= wdata[3:0];
                gate_en <= wdata[4];
                bovr_en <= wdata[5];
            end
            if (write && paddr == A_BOVR) bovr <= wdata[3:0];

            // the request toggles; results are read once its return matches
            if (start) begin
                st_request <= ~st_request;
                busy       <= 1'b1;
            end else if (busy && (dead || finish)) begin
                busy <= 1'b0;
            end
            if (finish) st_count_p <= st_count;

            status   <= status_n;
            selftest <= (selftest & ~selftest_clear) | selftest_set;
            fail     <= |status_n[5:2];
        end
    end

    assign mon_en = busy;
    assign lor    = status[1];

    always_comb begin
        prdata = '0;
        if (psel && !pwrite) begin
            case (paddr)
                A_CTRL:     prdata = {2'b00, bovr_en, gate_en, m_cfg};
                A_BOVR:     prdata = {4'b0000, bovr};
                A_STATUS:   prdata = {status, lock_s};
                A_SELFTEST: prdata = {2'b00, busy, selftest};
                A_BAND:     prdata = {4'b0000, band_p};
                A_MONLO:    prdata = st_count_p[7:0];
                A_MONHI:    prdata = {4'b0000, st_count_p[11:8]};
                default:    prdata = '0;
            endcase
        end
    end
endmodule
