# SET filter clock buffer, X = CLK with short pulses on CLK swallowed
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

L = 0.13 * µ
L_D1 = 0.35 * µ
L_D2 = 1.20 * µ
L_KEEP = 0.72 * µ
FINGERS = 2


@h.module
class cleat_clkfilt_2:
    CLK = h.Input()
    X = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()

    Ab = h.Signal()
    A = h.Signal()
    d1 = h.Signal()
    B = h.Signal()
    Y = h.Signal()
    nstack = h.Signal()
    pstack = h.Signal()

    # The two inverters into A share one size, because the layout gives them one diffusion.

    # clock into A
    nmos_inv1 = LV_NMOS(IhpMosParams(w=0.74 * µ, l=L))(d=Ab, g=CLK, s=VSS, b=VSS)
    pmos_inv1 = LV_PMOS(IhpMosParams(w=0.33 * µ, l=L))(d=Ab, g=CLK, s=VDD, b=VDD)
    nmos_inv2 = LV_NMOS(IhpMosParams(w=0.74 * µ, l=L))(d=A, g=Ab, s=VSS, b=VSS)
    pmos_inv2 = LV_PMOS(IhpMosParams(w=0.33 * µ, l=L))(d=A, g=Ab, s=VDD, b=VDD)

    # delay stage, a weak d1 into the large gate of d2
    nmos_d1 = LV_NMOS(IhpMosParams(w=0.33 * µ, l=L_D1))(d=d1, g=A, s=VSS, b=VSS)
    pmos_d1 = LV_PMOS(IhpMosParams(w=0.36 * µ, l=L_D1))(d=d1, g=A, s=VDD, b=VDD)
    nmos_d2 = LV_NMOS(IhpMosParams(w=0.74 * µ, l=L_D2))(d=B, g=d1, s=VSS, b=VSS)
    pmos_d2 = LV_PMOS(IhpMosParams(w=1.04 * µ, l=L_D2))(d=B, g=d1, s=VDD, b=VDD)

    # C-element, B devices at the rails
    nmos_b = LV_NMOS(IhpMosParams(w=0.33 * µ, l=L))(d=nstack, g=B, s=VSS, b=VSS)
    nmos_a = LV_NMOS(IhpMosParams(w=0.33 * µ, l=L))(d=Y, g=A, s=nstack, b=VSS)
    pmos_b = LV_PMOS(IhpMosParams(w=0.94 * µ, l=L))(d=pstack, g=B, s=VDD, b=VDD)
    pmos_a = LV_PMOS(IhpMosParams(w=0.94 * µ, l=L))(d=Y, g=A, s=pstack, b=VDD)

    # Keeper, as wide as the stacks it shares diffusion with. Its length sets how long A and
    # B must agree to flip Y, and it must still lose to either stack at every supply and
    # temperature of the corners; the NMOS stack is weakest at ss, 1.08 V and -40 C.
    nmos_keep = LV_NMOS(IhpMosParams(w=0.33 * µ, l=L_KEEP))(d=Y, g=X, s=VSS, b=VSS)
    pmos_keep = LV_PMOS(IhpMosParams(w=0.94 * µ, l=L_KEEP))(d=Y, g=X, s=VDD, b=VDD)

    # output stage, w summed over the fingers
    nmos_out = LV_NMOS(IhpMosParams(w=FINGERS * 0.60 * µ, l=L, ng=FINGERS))(d=X, g=Y, s=VSS, b=VSS)
    pmos_out = LV_PMOS(IhpMosParams(w=FINGERS * 1.04 * µ, l=L, ng=FINGERS))(d=X, g=Y, s=VDD, b=VDD)
