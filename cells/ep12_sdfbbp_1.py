# ep12_sdfbbp_1: scan D flip-flop with SET_B and RESET_B

import hdl21 as h
from sky130_hdl21 import MosParams
from sky130_hdl21.primitives import NMOS_1p8V_STD, PMOS_1p8V_HIGH

LAYOUT = "logic"
FUNCTION = {"Q": "IQ", "Q_N": "IQN"}
FLIPFLOP = {"next_state": "(D&!SCE)|(SCD&SCE)", "clocked_on": "CLK",
            "clear": "!RESET_B", "preset": "!SET_B",
            "clear_preset_var1": "L", "clear_preset_var2": "L"}


def p(width):
    return PMOS_1p8V_HIGH(MosParams(w=width, l=0.15))


def n(width):
    return NMOS_1p8V_STD(MosParams(w=width, l=0.15))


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
    clkn = h.Signal()
    clkp = h.Signal()
    dn = h.Signal()
    m = h.Signal()
    mn = h.Signal()
    mf = h.Signal()
    s = h.Signal()
    sn = h.Signal()
    sf = h.Signal()
    d_up = h.Signal()
    d_down = h.Signal()
    scd_up = h.Signal()
    scd_down = h.Signal()
    mn_down = h.Signal()
    mf_down = h.Signal()
    sn_down = h.Signal()
    sf_down = h.Signal()

    # m holds the inverse of the selected input. Nodes high in the set state
    # (mn, sn) come from a NAND2 on SET_B, and those high in the reset state
    # (mf, sf) from one on RESET_B.
    # The slave takes mf, which each input forces whatever the clock does, and
    # Q and Q_N follow s and sn, so with both inputs low Q and Q_N are both low.

    # Local clock pair, sized for its load: each phase drives four gates of
    # the transmission gates (2.10 um) and about 5 fF of wire, and clkn the
    # clkp inverter too
    clkn_up = p(0.64)(d=clkn, g=CLK, s=VDD, b=VPB)
    clkn_down = n(0.75)(d=clkn, g=CLK, s=VSS, b=VNB)
    clkp_up = p(1.00)(d=clkp, g=clkn, s=VDD, b=VPB)
    clkp_down = n(0.65)(d=clkp, g=clkn, s=VSS, b=VNB)

    # Scan multiplexer: D, SCD and SCE drive gates only. dn is !D while SCE is
    # low and !SCD while it is high, and enters the master while CLK is low
    sce_n_up = p(0.42)(d=sce_n, g=SCE, s=VDD, b=VPB)
    sce_n_down = n(0.42)(d=sce_n, g=SCE, s=VSS, b=VNB)
    dn_up_d = p(0.42)(d=dn, g=D, s=d_up, b=VPB)
    dn_up_sce = p(0.42)(d=d_up, g=SCE, s=VDD, b=VPB)
    dn_down_d = n(0.42)(d=dn, g=D, s=d_down, b=VNB)
    dn_down_sce = n(0.42)(d=d_down, g=sce_n, s=VSS, b=VNB)
    dn_up_scd = p(0.42)(d=scd_up, g=SCD, s=VDD, b=VPB)
    dn_up_sce_n = p(0.42)(d=dn, g=sce_n, s=scd_up, b=VPB)
    dn_down_scd = n(0.42)(d=scd_down, g=SCD, s=VSS, b=VNB)
    dn_down_sce_n = n(0.42)(d=dn, g=SCE, s=scd_down, b=VNB)

    tg_d_up = p(0.42)(d=m, g=clkp, s=dn, b=VPB)
    tg_d_down = n(0.42)(d=m, g=clkn, s=dn, b=VNB)

    # Master: mn = !(m & SET_B); mf = !(mn & RESET_B) back to m while CLK is high
    mn_up_m = p(0.64)(d=mn, g=m, s=VDD, b=VPB)
    mn_up_s = p(0.64)(d=mn, g=SET_B, s=VDD, b=VPB)
    mn_down_m = n(0.64)(d=mn, g=m, s=mn_down, b=VNB)
    mn_down_s = n(0.64)(d=mn_down, g=SET_B, s=VSS, b=VNB)
    mf_up_mn = p(1.24)(d=mf, g=mn, s=VDD, b=VPB)
    mf_up_r = p(1.24)(d=mf, g=RESET_B, s=VDD, b=VPB)
    mf_down_mn = n(1.00)(d=mf, g=mn, s=mf_down, b=VNB)
    mf_down_r = n(1.00)(d=mf_down, g=RESET_B, s=VSS, b=VNB)
    tg_mf_up = p(0.42)(d=m, g=clkn, s=mf, b=VPB)
    tg_mf_down = n(0.42)(d=m, g=clkp, s=mf, b=VNB)

    # Slave: mf drives s while CLK is high; sn = !(s & SET_B);
    # sf = !(sn & RESET_B) back to s while CLK is low
    tg_s_up = p(0.84)(d=s, g=clkn, s=mf, b=VPB)
    tg_s_down = n(0.84)(d=s, g=clkp, s=mf, b=VNB)
    sn_up_s = p(0.84)(d=sn, g=s, s=VDD, b=VPB)
    sn_up_set = p(0.84)(d=sn, g=SET_B, s=VDD, b=VPB)
    sn_down_s = n(0.84)(d=sn, g=s, s=sn_down, b=VNB)
    sn_down_set = n(0.84)(d=sn_down, g=SET_B, s=VSS, b=VNB)
    sf_up_sn = p(0.42)(d=sf, g=sn, s=VDD, b=VPB)
    sf_up_r = p(0.42)(d=sf, g=RESET_B, s=VDD, b=VPB)
    sf_down_sn = n(0.42)(d=sf, g=sn, s=sf_down, b=VNB)
    sf_down_r = n(0.42)(d=sf_down, g=RESET_B, s=VSS, b=VNB)
    tg_sf_up = p(0.42)(d=s, g=clkp, s=sf, b=VPB)
    tg_sf_down = n(0.42)(d=s, g=clkn, s=sf, b=VNB)

    # Outputs: Q from the slave node, Q_N one sized NAND2 further
    q_up = p(1.00)(d=Q, g=s, s=VDD, b=VPB)
    q_down = n(0.65)(d=Q, g=s, s=VSS, b=VNB)
    q_n_up = p(1.00)(d=Q_N, g=sn, s=VDD, b=VPB)
    q_n_down = n(0.65)(d=Q_N, g=sn, s=VSS, b=VNB)
