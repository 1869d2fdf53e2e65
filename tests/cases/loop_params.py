import numpy as np

from model.loop import Params


def synthetic(alpha=0.19, beta_alpha=0.075, k_ico=2e12, gm=125e-6, c_i=40e-12, t_rst=0.19e-9,
              tau=1e-9, leak=0.0, mismatch=0.0):
    """A loop with the architecture's first-cut numbers and a linear ring: 2 MHz/uA everywhere,
    band 0 at 520 MHz and 41.4 MHz a band at VREF, vi 50 uA + gm (VC - VREF)."""
    vc = np.round(np.arange(-0.4, 0.4001, 0.1), 3)
    i_dac = 85e-6 + 20.7e-6 * np.arange(16)
    i_int = np.tile(50e-6 + gm * vc, (16, 1))
    ring_i, ring_f = [], []
    for b in range(16):
        i = i_dac[b] + 50e-6 + np.linspace(-120e-6, 120e-6, 9)
        ring_i.append(i)
        ring_f.append(520e6 + k_ico * (i - 135e-6))
    ones = np.ones((16, vc.size))
    return Params(vref=0.55, vc=vc, i_int=i_int, i_dac=i_dac, ring_i=ring_i, ring_f=ring_f,
                  alpha_up=alpha * (1 + mismatch) * ones, alpha_dn=alpha * (1 - mismatch) * ones,
                  ba_up=beta_alpha * (1 + mismatch) * ones,
                  ba_dn=beta_alpha * (1 - mismatch) * ones,
                  leak=leak * ones, c_i=c_i, t_rst=t_rst, tau_ring=np.full(16, tau),
                  tau_nctl=1 / (2 * np.pi * 0.35e6), corner="synthetic")
