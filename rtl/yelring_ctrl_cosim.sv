module yelring_ctrl_cosim (
    input  logic [26:0] din,
    output logic [28:0] dout
);
    // d_cosim gives the i-th node of a list bit (MSB - i), and vlnggen reorders
    // ports, so both vectors follow the pin order of the yelring_ctrl subcircuit:
    //   din  26..0: RST_N STBY_N REF FB MON PCLK PSEL PENABLE PWRITE PADDR0..2
    //               PWDATA0..7 BIAS_OK ABOVE BELOW UP DN UPL DNL
    //   dout 28..0: BIAS_EN FAST PRESET OSC_STBY_N DIV_RST_N B0..3 MD0..3 PROP_EN
    //               INT_EN WIN_EN GATE MON_EN LOCK LOR FAIL PRDATA0..7
    logic [2:0] paddr;
    logic [7:0] pwdata, prdata;
    logic [3:0] band, m_div;

    for (genvar k = 0; k < 3; k++) begin : g_addr
        assign paddr[k] = din[17 - k];
    end
    for (genvar k = 0; k < 8; k++) begin : g_data
        assign pwdata[k]    = din[14 - k];
        assign dout[7 - k]  = prdata[k];
    end
    for (genvar k = 0; k < 4; k++) begin : g_codes
        assign dout[23 - k] = band[k];
        assign dout[19 - k] = m_div[k];
    end

    yelring_ctrl u_ctrl (
        .rst_n     (din[26]),
        .stby_n    (din[25]),
        .ref_clk   (din[24]),
        .fb_clk    (din[23]),
        .mon_clk   (din[22]),
        .pclk      (din[21]),
        .psel      (din[20]),
        .penable   (din[19]),
        .pwrite    (din[18]),
        .paddr     (paddr),
        .pwdata    (pwdata),
        .bias_ok   (din[6]),
        .above     (din[5]),
        .below     (din[4]),
        .up        (din[3]),
        .dn        (din[2]),
        .upl       (din[1]),
        .dnl       (din[0]),
        .bias_en   (dout[28]),
        .fast      (dout[27]),
        .preset    (dout[26]),
        .osc_stby_n(dout[25]),
        .div_rst_n (dout[24]),
        .band      (band),
        .m_div     (m_div),
        .prop_en   (dout[15]),
        .int_en    (dout[14]),
        .win_en    (dout[13]),
        .gate      (dout[12]),
        .mon_en    (dout[11]),
        .lock      (dout[10]),
        .lor       (dout[9]),
        .fail      (dout[8]),
        .prdata    (prdata)
    );
endmodule
