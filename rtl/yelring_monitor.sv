module yelring_monitor #(
    parameter int T_SETUP   = 4,    // div16 start and the count's synchroniser
    parameter int T_COUNT   = 256,
    parameter int T_MONDEAD = 128   // MON edges with no reference beat: over 2x the beat at 1.6 GHz
) (
    input  logic        ref_clk,
    input  logic        rst_ref_n,
    input  logic        mon_clk,
    input  logic        mon_clr_n,
    input  logic        request,
    input  logic [3:0]  m_use,
    input  logic        above,
    input  logic        below,
    input  logic        wrong_band,
    input  logic        ref_beat,
    output logic        served,
    output logic [11:0] count,
    output logic        stuck,
    output logic        wrong,
    output logic        band_wrong,
    output logic        ref_dead
);
    // MON domain: edge count and a watch on the reference
    logic        rst_mon_n, beat_seen, beat_last;
    logic [7:0]  idle;
    logic [11:0] mon_count;

    yelring_rstsync u_rst_mon (
        .clk   (mon_clk),
        .arst_n(mon_clr_n),
        .srst_n(rst_mon_n)
    );

    yelring_edgecount #(.W(12)) u_count (
        .edge_clk  (mon_clk),
        .edge_rst_n(rst_mon_n),
        .clk       (ref_clk),
        .rst_n     (rst_ref_n),
        .count     (mon_count)
    );

    yelring_sync u_beat (
        .clk  (mon_clk),
        .rst_n(rst_mon_n),
        .d    (ref_beat),
        .q    (beat_seen)
    );

    always_ff @(posedge mon_clk or negedge rst_mon_n) begin
        if (!rst_mon_n) begin
            beat_last <= 1'b0;
            idle      <= '0;
            ref_dead  <= 1'b0;
        end else begin
            beat_last <= beat_seen;
            if (beat_seen != beat_last) idle <= '0;
            else if (!ref_dead)         idle <= idle + 1'b1;
            ref_dead <= ref_dead | (idle == 8'(T_MONDEAD));
        end
    end

    // REF domain: the counting window
    typedef enum logic [1:0] {IDLE, SETUP, COUNT} phase_t;

    localparam logic [8:0] L_SETUP = 9'(T_SETUP - 1);
    localparam logic [8:0] L_COUNT = 9'(T_COUNT - 1);

    phase_t      phase;
    logic        request_seen, parity, outside;
    logic [8:0]  timer;
    logic [11:0] base, measured, expected;
    logic [12:0] error;
    logic [16:0] error_scaled, limit_scaled;

    yelring_sync u_request (
        .clk  (ref_clk),
        .rst_n(rst_ref_n),
        .d    (request),
        .q    (request_seen)
    );

    // expected 16 N = 32 M; wrong when off by more than 1 %, i.e. 25 |error| > 8 M
    assign measured     = mon_count - base;
    assign expected     = {3'b000, m_use, 5'b00000};
    assign error        = (measured >= expected) ? {1'b0, measured - expected}
                                                 : {1'b0, expected - measured};
    assign error_scaled = 17'(error) * 17'd25;
    assign limit_scaled = 17'({m_use, 3'b000});

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            phase      <= IDLE;
            parity     <= 1'b0;
            timer      <= '0;
            base       <= '0;
            outside    <= 1'b0;
            served     <= 1'b0;
            count      <= '0;
            stuck      <= 1'b0;
            wrong      <= 1'b0;
            band_wrong <= 1'b0;
        end else if (request_seen != parity) begin
            parity <= request_seen;
            phase  <= SETUP;
            timer  <= L_SETUP;
        end else begin
            case (phase)
                SETUP: begin
                    timer <= timer - 1'b1;
                    if (timer == '0) begin
                        phase   <= COUNT;
                        timer   <= L_COUNT;
                        base    <= mon_count;
                        outside <= 1'b0;
                    end
                end
                COUNT: begin
                    timer   <= timer - 1'b1;
                    outside <= outside | above | below | wrong_band;
                    if (timer == '0) begin
                        phase      <= IDLE;
                        served     <= parity;
                        count      <= measured;
                        stuck      <= (measured == '0);
                        wrong      <= (measured != '0) && (error_scaled > limit_scaled);
                        band_wrong <= outside | above | below | wrong_band;
                    end
                end
                default: ;
            endcase
        end
    end
endmodule
