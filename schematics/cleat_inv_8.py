# Inverter of drive 8, Y = !A, as 8 fingers of the drive-1 devices
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

L = 0.13 * µ
FINGERS = 8


@h.module
class cleat_inv_8:
    A = h.Input()
    Y = h.Output()
    VDD = h.Inout()
    VSS = h.Inout()

    # The kit's models take w as the total over all ng fingers.
    nmos = LV_NMOS(IhpMosParams(w=FINGERS * 0.74 * µ, l=L, ng=FINGERS))(d=Y, g=A, s=VSS, b=VSS)
    pmos = LV_PMOS(IhpMosParams(w=FINGERS * 1.04 * µ, l=L, ng=FINGERS))(d=Y, g=A, s=VDD, b=VDD)
