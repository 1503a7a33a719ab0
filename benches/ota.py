"""Op-amp open-loop response with its integrating-phase load, PSRR and headroom, after a 25 C trim."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meissa import measure, production, spice  # noqa: E402

VCM = 0.55
CC = 0.349e-12

# integrating-phase (phi2) loads, as int1 and int2 connect them
LOADS = {
    "ota": """
XCI SUM LOADOUT cap_cmim w=73u l=73u
XS5 CSR SUM VDD 0 VDD 0 tgate
XCS CSR CSL cap_cmim w=36.5u l=36.5u
XS2 VREFP CSL VDD 0 VDD 0 tgate
XW1 CSL 0 cparasitic c=40f
XW2 CSR 0 cparasitic c=10f
XW3 SUM 0 cparasitic c=10f
XW4 LOADOUT 0 cparasitic c=50f
""",
    "ota2": """
XCI SUM LOADOUT cap_cmim w=36.5u l=36.5u
XS12 C2R SUM VDD 0 VDD 0 tgate
XCS C2R C2L cap_cmim w=18.2u l=18.2u
XCD C2R CDL cap_cmim w=12.85u l=12.85u
XS7 VCM C2L VDD 0 VDD 0 tgate
XS9 VREFP CDL VDD 0 VDD 0 tgate
XCMP VDD 0 LOADOUT VCM 0 CQ CQB comparator
XW1 C2L 0 cparasitic c=10f
XW2 CDL 0 cparasitic c=5f
XW3 C2R 0 cparasitic c=8f
XW4 SUM 0 cparasitic c=8f
XW5 LOADOUT 0 cparasitic c=30f
""",
}

# the op-amp under test, with the bias block in core
AMPLIFIERS = {
    "ota": ("XCORE VDD 0 VCM INN OUT TRIM3 TRIM2 TRIM1 TRIM0 IB2 ITEST core\n"
            "XLOAD2 IB2 IB2 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u\n",
            "xcore.xota"),
    "ota2": ("XCORE VDD 0 VCM CORESUM COREOUT TRIM3 TRIM2 TRIM1 TRIM0 IB2 ITEST core\n"
             "RCORE COREOUT CORESUM 1k\n"
             "XAMP VDD 0 VCM INN OUT IB2 ota2\n",
             "xamp"),
}

DECK = """
.param vcm={vcm}
.options method=gear
VDD VDD 0 {vdd}
VVCM VCM 0 {{vcm}}
VREFP VREFP 0 {{vcm+0.3}}
VTEST ITEST 0 0.3
{trim}
{amplifier}
VLOAD OUT LOADOUT 0
{load}
RSUM SUM VCM 1T

* Unity feedback through a voltage injection into the inverting input's gate, which
* draws no current, so -v(out)/v(inn) is the open-loop gain with the DC point held.
VINJ INN OUT 0 ac 1
.control
op
let vout = v(out)
let vds8 = v({path}.g9)
let vdsat8 = @n.{path}.xm8.nsg13_lv_nmos[vdss]
let gm6 = @n.{path}.xm6.nsg13_lv_pmos[gm]
let gds9 = @n.{path}.xm9.nsg13_lv_pmos[gds]
echo "op_values $&vout $&vds8 $&vdsat8 $&gm6 $&gds9"
set wr_singlescale
set wr_vecnames
ac dec 40 100 1g
wrdata ac.txt v(out) v(inn) v(sum) i(vload)

* supply ripple on the whole core, same operating point
alter VINJ acmag=0
alter VDD acmag=1
ac dec 20 100 1meg
wrdata psrr.txt v(out)
.endc
"""


def read_ac(path):
    """wrdata of an AC run: frequency and complex vectors, by name.

    With wr_singlescale each vector takes two columns, real and imaginary, and
    its name heads both.
    """
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    names, rows = lines[0], np.array(lines[1:], dtype=float)
    vectors = names[1::2]
    if rows.ndim != 2 or rows.shape[1] != len(names) or names[2::2] != vectors:
        raise ValueError(f"{path}: columns {names} do not pair up")
    result = {"frequency": rows[:, 0]}
    for index, name in enumerate(vectors):
        result[name.lower()] = rows[:, 1 + 2 * index] + 1j * rows[:, 2 + 2 * index]
    return result


def at(frequency, values, target):
    """A complex response at one frequency, interpolated in log f."""
    return np.interp(np.log(target), np.log(frequency), values.real) + \
        1j * np.interp(np.log(target), np.log(frequency), values.imag)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("amplifier", choices=sorted(AMPLIFIERS))
    amplifier = parser.parse_args().amplifier
    vdd = float(spice.corner_setting("vdd"))

    code, reading = production.trim_at_25c()
    print(f"trim reading {reading * 1e6:.4f} uA, code {code}")
    instance, path = AMPLIFIERS[amplifier]
    common = dict(vcm=VCM, vdd=vdd, trim=production.trim_sources(code, vdd), amplifier=instance,
                  load=LOADS[amplifier], path=path)

    values, log = spice.run(DECK.format(**common), amplifier)
    fields = [line.split()[1:] for line in log.splitlines() if line.startswith("op_values")]
    if len(fields) != 1:
        raise SystemExit("operating point values missing")
    vout, vds8, vdsat8, gm6, gds9 = (float(field) for field in fields[0])

    # A failed operating point can land on a railed or dead state: refuse it.
    if abs(vout - VCM) > 0.02 or gm6 < 20e-6:
        raise SystemExit(f"operating point is not the follower's: out {vout:.4f} V, gm6 {gm6 * 1e6:.2f} uS")

    # open loop with the phi2 load
    data = read_ac(spice.workdir(amplifier) / "ac.txt")
    frequency = data["frequency"]
    gain = -data["v(out)"] / data["v(inn)"]
    loop = gain * data["v(sum)"] / data["v(out)"]
    ugf, pm = measure.ugf_pm(frequency, gain)
    loop_ugf, loop_pm = measure.ugf_pm(frequency, loop)
    load = at(frequency, data["i(vload)"] / (2j * np.pi * frequency * data["v(out)"]), 1e5).real
    rc = 1.0 / gds9

    # follower with VDD ripple
    ripple = read_ac(spice.workdir(amplifier) / "psrr.txt")
    psrr_1k = measure.psrr_db(at(ripple["frequency"], ripple["v(out)"], 1e3))
    psrr_100k = measure.psrr_db(at(ripple["frequency"], ripple["v(out)"], 1e5))

    print(f"code = {code}")
    print(f"ugf_mhz = {ugf / 1e6:.4f}")
    print(f"pm_deg = {pm:.3f}")
    print(f"loop_ugf_mhz = {loop_ugf / 1e6:.4f}")
    print(f"loop_pm_deg = {loop_pm:.3f}")
    print(f"a0_db = {20 * np.log10(abs(gain[0])):.2f}")
    print(f"psrr_1k_db = {psrr_1k:.2f}")
    print(f"psrr_100k_db = {psrr_100k:.2f}")
    # headroom rule: VDD >= Vsg6 + Vsg9 + Vds(sink) + 50 mV, read as the sink's spare Vds
    print(f"headroom_mv = {(vds8 - vdsat8 - 0.05) * 1e3:.1f}")
    print(f"load_pf = {load * 1e12:.4f}")
    print(f"cc_over_cl = {CC / load:.4f}")
    print(f"rc_ratio = {rc * gm6 / (1 + load / CC):.4f}")


if __name__ == "__main__":
    main()
