# Buffer of drive 2, two inverters with a two-finger output stage.
# Both stages use 0.87 of the drive-1 widths, so A loads less than cleat_buf_4's input.
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

L = 0.13 * µ
WN = 0.64 * µ
WP = 0.90 * µ
FINGERS = 2


@h.module
class cleat_buf_2:
    A = h.Input()
    X = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()

    n1 = h.Signal()

    # input stage
    nmos_in = LV_NMOS(IhpMosParams(w=WN, l=L))(d=n1, g=A, s=VSS, b=VSS)
    pmos_in = LV_PMOS(IhpMosParams(w=WP, l=L))(d=n1, g=A, s=VDD, b=VDD)

    # output stage, w the total over its fingers
    nmos_out = LV_NMOS(IhpMosParams(w=FINGERS * WN, l=L, ng=FINGERS))(d=X, g=n1, s=VSS, b=VSS)
    pmos_out = LV_PMOS(IhpMosParams(w=FINGERS * WP, l=L, ng=FINGERS))(d=X, g=n1, s=VDD, b=VDD)
