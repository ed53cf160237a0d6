# Deliberate test bug: leaves a stale committed Liberty view.
# Lowers the capacitance of cleat_inv_1's input A in liberty/cleat_dense_tt.lib by a fifth,
# as if the view had been committed before a layout change, so signoff's rebuilt check
# must find it unequal to build/liberty/cleat_dense_tt.lib.
import re
import sys
from pathlib import Path

path = Path("liberty/cleat_dense_tt.lib")
text = path.read_text()
cell = text.find("cell (cleat_inv_1)")
pin = text.find("pin (A)", cell)
match = re.compile(r"(\n\s*capacitance : )([0-9.eE+-]+);").search(text, pin)
if cell < 0 or pin < 0 or not match:
    sys.exit(f"{path}: no capacitance for cleat_inv_1/A to plant the fault on")
stale = float(match.group(2)) * 0.8
path.write_text(text[:match.start(2)] + f"{stale:.6g}" + text[match.end(2):])
print(f"{path}: cleat_inv_1/A capacitance {match.group(2)} -> {stale:.6g}")
