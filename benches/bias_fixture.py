import sys
from pathlib import Path

from ubrix.char import runner

ROOT = Path(__file__).resolve().parents[1]
CORNERS = {"typ_1p20V_25C": ("mos_tt", 1.2, 25), "slow_1p08V_125C": ("mos_ss", 1.08, 125)}
STEPS = 30  # bisection steps on VBP, 1 V / 2**30 at the end

DECK = """* ubx_buf bias point for a {swing} V swing
.lib cornerMOSlv.lib {section}
.temp {temp}
.include {cell}
vdd vdd 0 {vdd}
iref vdd vbn 50u
xunit vbn vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
vbp vbp 0 0.5
va a 0 {vdd}
van a_n 0 {low}
xdut a a_n y y_n vbn vbp vdd 0 ubx_buf
.control
let lo = 0
let hi = {vdd}
repeat {steps}
  let mid = (lo + hi) / 2
  alter vbp dc = mid
  op
  if v(y_n) > {low}
    let lo = mid
  else
    let hi = mid
  end
end
alter vbp dc = (lo + hi) / 2
op
let vbn_v = v(vbn)
let vbp_v = (lo + hi) / 2
let swing_mv = 1000 * (v(y) - v(y_n))
let tail_ua = -i(vdd) * 1e6 - 50
print vbn_v vbp_v swing_mv tail_ua
* VBP held, reference 10 % low
alter iref dc = 45u
op
let swing_low_mv = 1000 * (v(y) - v(y_n))
let tail_low_ua = -i(vdd) * 1e6 - 45
print swing_low_mv tail_low_ua
.endc
.end
"""


def bias_point(corner):
    section, vdd, temp = CORNERS[corner]
    deck = DECK.format(swing=0.4, section=section, temp=temp, cell=ROOT / "cells" / "ubx_buf.spice",
                       vdd=vdd, low=round(vdd - 0.4, 6), steps=STEPS)
    values = runner.run(deck, want=["vbn_v", "vbp_v", "swing_mv", "tail_ua", "swing_low_mv", "tail_low_ua"], folder=runner.RUNS / f"bias_{corner}")
    return vdd, values


def linear_fit(points, key):
    """a and b of key = a*vdd + b through the two corners."""
    (v1, p1), (v2, p2) = points
    slope = (p2[key] - p1[key]) / (v2 - v1)
    return slope, p1[key] - slope * v1


def main():
    points = [bias_point(corner) for corner in CORNERS]
    for corner, (vdd, values) in zip(CORNERS, points):
        for key, value in values.items():
            print(f"{corner}.{key} = {value:.6g}")
    for key in ("vbn_v", "vbp_v"):
        slope, offset = linear_fit(points, key)
        print(f"{key}.slope = {slope:.5g}")
        print(f"{key}.offset = {offset:.5g}")


if __name__ == "__main__":
    sys.exit(main())
