# ep12_sdfbbp_1: scan D flip-flop with SET_B and RESET_B

import hdl21 as h
from sky130_hdl21 import MosParams
from sky130_hdl21.primitives import NMOS_1p8V_STD, PMOS_1p8V_HIGH

LAYOUT = "logic"
FUNCTION = {"Q": "IQ", "Q_N": "IQN"}
FLIPFLOP = {"next_state": "(D&!SCE)|(SCD&SCE)", "clocked_on": "CLK",
            "clear": "!RESET_B", "preset": "!SET_B",
            "clear_preset_var1": "L", "clear_preset_var2": "L"}

P = PMOS_1p8V_HIGH(MosParams(w=0.42, l=0.15))
N = NMOS_1p8V_STD(MosParams(w=0.42, l=0.15))
P_OUT = PMOS_1p8V_HIGH(MosParams(w=1.00, l=0.15))
N_OUT = NMOS_1p8V_STD(MosParams(w=0.65, l=0.15))


@h.module
class ep12_sdfbbp_1:
    D = h.Input()
    SCD = h.Input()
    SCE = h.Input()
    CLK = h.Input()
    SET_B = h.Input()
    RESET_B = h.Input()
    Q = h.Output()
    Q_N = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()
    VPB = h.Inout()
    VNB = h.Inout()
    sce_n = h.Signal()
    dm = h.Signal()
    clkn = h.Signal()
    clkp = h.Signal()
    m = h.Signal()
    mn = h.Signal()
    mf = h.Signal()
    s = h.Signal()
    sn = h.Signal()
    sf = h.Signal()
    mn_down = h.Signal()
    mf_down = h.Signal()
    sn_down = h.Signal()
    sf_down = h.Signal()

    # Nodes that are high in the set state (m, sn) come from a NAND2 on
    # SET_B, and those high in the reset state (mn, sf) from one on RESET_B,
    # so each input forces both latches whatever the clock does. With both
    # low, s and sn are both high and Q and Q_N both low.

    # Scan multiplexer: D through while SCE is low, SCD while it is high
    sce_n_up = P(d=sce_n, g=SCE, s=VDD, b=VPB)
    sce_n_down = N(d=sce_n, g=SCE, s=VSS, b=VNB)
    tg_data_up = P(d=dm, g=SCE, s=D, b=VPB)
    tg_data_down = N(d=dm, g=sce_n, s=D, b=VNB)
    tg_scan_up = P(d=dm, g=sce_n, s=SCD, b=VPB)
    tg_scan_down = N(d=dm, g=SCE, s=SCD, b=VNB)

    # Local clock pair
    clkn_up = P(d=clkn, g=CLK, s=VDD, b=VPB)
    clkn_down = N(d=clkn, g=CLK, s=VSS, b=VNB)
    clkp_up = P(d=clkp, g=clkn, s=VDD, b=VPB)
    clkp_down = N(d=clkp, g=clkn, s=VSS, b=VNB)

    # Master: dm in while CLK is low; mn = !(m & RESET_B); mf = !(mn & SET_B) back while CLK is high
    tg_d_up = P(d=m, g=clkp, s=dm, b=VPB)
    tg_d_down = N(d=m, g=clkn, s=dm, b=VNB)
    mn_up_m = P(d=mn, g=m, s=VDD, b=VPB)
    mn_up_r = P(d=mn, g=RESET_B, s=VDD, b=VPB)
    mn_down_m = N(d=mn, g=m, s=mn_down, b=VNB)
    mn_down_r = N(d=mn_down, g=RESET_B, s=VSS, b=VNB)
    mf_up_mn = P(d=mf, g=mn, s=VDD, b=VPB)
    mf_up_s = P(d=mf, g=SET_B, s=VDD, b=VPB)
    mf_down_mn = N(d=mf, g=mn, s=mf_down, b=VNB)
    mf_down_s = N(d=mf_down, g=SET_B, s=VSS, b=VNB)
    tg_mf_up = P(d=m, g=clkn, s=mf, b=VPB)
    tg_mf_down = N(d=m, g=clkp, s=mf, b=VNB)

    # Slave: mn in while CLK is high; sn = !(s & SET_B); sf = !(sn & RESET_B) back while CLK is low
    tg_s_up = P(d=s, g=clkn, s=mn, b=VPB)
    tg_s_down = N(d=s, g=clkp, s=mn, b=VNB)
    sn_up_s = P(d=sn, g=s, s=VDD, b=VPB)
    sn_up_set = P(d=sn, g=SET_B, s=VDD, b=VPB)
    sn_down_s = N(d=sn, g=s, s=sn_down, b=VNB)
    sn_down_set = N(d=sn_down, g=SET_B, s=VSS, b=VNB)
    sf_up_sn = P(d=sf, g=sn, s=VDD, b=VPB)
    sf_up_r = P(d=sf, g=RESET_B, s=VDD, b=VPB)
    sf_down_sn = N(d=sf, g=sn, s=sf_down, b=VNB)
    sf_down_r = N(d=sf_down, g=RESET_B, s=VSS, b=VNB)
    tg_sf_up = P(d=s, g=clkp, s=sf, b=VPB)
    tg_sf_down = N(d=s, g=clkn, s=sf, b=VNB)

    # Outputs from their own inverters
    q_up = P_OUT(d=Q, g=s, s=VDD, b=VPB)
    q_down = N_OUT(d=Q, g=s, s=VSS, b=VNB)
    q_n_up = P_OUT(d=Q_N, g=sn, s=VDD, b=VPB)
    q_n_down = N_OUT(d=Q_N, g=sn, s=VSS, b=VNB)
