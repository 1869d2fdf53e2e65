// yelring_ctrl_cosim: yelring_ctrl with one input vector and one output vector,
// for ngspice's d_cosim under Verilator (ngspice vlnggen reorders a module's
// ports, so the SPICE side can rely only on the order of bits in din and dout).
//
// d_cosim maps the i-th node of its input (output) list to bit (MSB - i) of the
// vector, so the bits below run from the MSB down in the port order of the
// subcircuit yelring_ctrl in spice/yelring_ctrl.spice:
//   din : RST_N STBY_N REF FB GATE_EN M0 M1 M2 M3 BOVR_EN BO0 BO1 BO2 BO3
//         BIAS_OK ABOVE BELOW UP DN
//   dout: BIAS_EN FAST PRESET OSC_STBY_N DIV_RST_N B0 B1 B2 B3 MD0 MD1 MD2 MD3
//         PROP_EN INT_EN WIN_EN GATE MON_EN LOCK LOR FAIL NO_BAND LOCK_FAIL
//         BIAS_FAIL WRONG_BAND
// Both vectors stay within 32 bits, as the d_cosim shim's bit masks need.
module yelring_ctrl_cosim (
    input  logic [18:0] din,
    output logic [24:0] dout
);
    logic [3:0] band, m_div;

    yelring_ctrl u_ctrl (
        .rst_n      (din[18]),
        .stby_n     (din[17]),
        .ref_clk    (din[16]),
        .fb_clk     (din[15]),
        .gate_en    (din[14]),
        .m_cfg      ({din[10], din[11], din[12], din[13]}),   // M3..M0 = din[10..13]
        .band_ovr_en(din[9]),
        .band_ovr   ({din[5], din[6], din[7], din[8]}),       // BO3..BO0 = din[5..8]
        .bias_ok    (din[4]),
        .above      (din[3]),
        .below      (din[2]),
        .up         (din[1]),
        .dn         (din[0]),
        .bias_en    (dout[24]),
        .fast       (dout[23]),
        .preset     (dout[22]),
        .osc_stby_n (dout[21]),
        .div_rst_n  (dout[20]),
        .band       (band),
        .m_div      (m_div),
        .prop_en    (dout[11]),
        .int_en     (dout[10]),
        .win_en     (dout[9]),
        .gate       (dout[8]),
        .mon_en     (dout[7]),
        .lock       (dout[6]),
        .lor        (dout[5]),
        .fail       (dout[4]),
        .no_band    (dout[3]),
        .lock_fail  (dout[2]),
        .bias_fail  (dout[1]),
        .wrong_band (dout[0])
    );

    // B0 B1 B2 B3 = dout[19..16], MD0..MD3 = dout[15..12]
    assign {dout[16], dout[17], dout[18], dout[19]} = band;
    assign {dout[12], dout[13], dout[14], dout[15]} = m_div;
endmodule
