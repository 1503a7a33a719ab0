"""Phase margin of the drawn core's op-amp alone, after a 25 C trim, with its integrating-phase load as one capacitor."""

import os
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(BENCHES))
sys.path.insert(0, BENCHES)

from meissa import measure, production, spice  # noqa: E402
from ota import VCM, read_ac  # noqa: E402

# 2.26 pF, the integrating-phase load at the load pole that the ota bench prints as load_pf at
# tt: XCL, and Ci1 in series with the op-amp's own input capacitance on the summing node,
# because Cs1 has left the load behind Rs1 by then
LOAD_SIDE_UM = 38.8

# The inner nodes of the drawn resistor's series segments make the first operating-point
# matrix singular at ss, 85 C. A 1e15 Ohm shunt on every node (1 fA at 1 V) removes that
# and leaves the operating point as it was.
DECK = """
.options method=gear rshunt=1e15
VDD VDD 0 {vdd}
VVCM VCM 0 {vcm}
VTEST ITEST 0 0.3
{trim}
XCORE VDD 0 VCM INN OUT TRIM3 TRIM2 TRIM1 TRIM0 IB2 ITEST core
XLOAD2 IB2 IB2 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCL OUT 0 cap_cmim w={side}u l={side}u

* unity feedback, opened by a voltage injected at the inverting gate
VINJ INN OUT 0 ac 1
.control
op
let vout = v(out)
echo "op_values $&vout"
set wr_singlescale
set wr_vecnames
ac dec 40 100 1g
wrdata ac.txt v(out) v(inn)
.endc
"""


def main():
    vdd = float(spice.corner_setting("vdd"))
    code, reading = production.trim_at_25c()
    print(f"trim reading {reading * 1e6:.4f} uA, code {code}")

    deck = DECK.format(vdd=vdd, vcm=VCM, trim=production.trim_sources(code, vdd), side=LOAD_SIDE_UM)
    _, log = spice.run(deck, "core_ac")
    fields = [line.split()[1:] for line in log.splitlines() if line.startswith("op_values")]
    if len(fields) != 1:
        raise SystemExit("operating point values missing")
    vout = float(fields[0][0])
    if abs(vout - VCM) > 0.02:
        raise SystemExit(f"operating point is not the follower's: out {vout:.4f} V")

    data = read_ac(spice.workdir("core_ac") / "ac.txt")
    gain = -data["v(out)"] / data["v(inn)"]
    ugf, pm = measure.ugf_pm(data["frequency"], gain)

    print(f"code = {code}")
    print(f"ugf_mhz = {ugf / 1e6:.4f}")
    print(f"pm_deg = {pm:.3f}")
    print(f"a0_db = {20 * np.log10(abs(gain[0])):.2f}")


if __name__ == "__main__":
    main()
