"""Writes the clocked bench on a fixed pseudorandom stream of codes, benches/tap_mdac/clocked_stream.sp:
python -m batten_tiles.mdac.stream"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "tap_mdac" / "clocked_stream.sp"
PERIODS = 64
SEED = 0b1011001
PERIOD_NS = 5.0
EDGE_NS = 0.1


def codes(count=PERIODS + 1, seed=SEED):
    """Successive states of the 7-bit maximal-length register x^7 + x^6 + 1, from seed."""
    if not 0 < seed < 128:
        raise ValueError(f"seed {seed} must be a 7-bit state other than 0")
    state, found = seed, []
    for _ in range(count):
        found.append(state)
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return found


def _wave(levels):
    """pwl points of one input that takes each level in turn, changing in the middle of each period."""
    points = [f"0 {{{levels[0]}*vdd}}"]
    for index, (before, after) in enumerate(zip(levels, levels[1:])):
        if before != after:
            start = PERIOD_NS / 2 - EDGE_NS / 2 + index * PERIOD_NS
            points.append(f"{start:g}n {{{before}*vdd}} {start + EDGE_NS:g}n {{{after}*vdd}}")
    return " ".join(points)


def deck(stream):
    bits = [[(code >> bit) & 1 for code in stream] for bit in range(7)]
    sources = "\n".join(f"vx{bit} x{bit} 0 dc 0 pwl({_wave(levels)})" for bit, levels in enumerate(bits))
    periods = len(stream) - 1
    rows = [stream[index:index + 16] for index in range(0, len(stream), 16)]
    listing = "\n".join("* " + " ".join(f"{code:3d}" for code in row) for row in rows)
    stop = (periods + 1) * PERIOD_NS
    return f"""tap multiplier, supply current at 200 MHz on a fixed pseudorandom stream of {periods} codes
* written by python -m batten_tiles.mdac.stream; edits are overwritten
xdut x0 x1 x2 x3 x4 x5 x6 s iw1 iw2 ip im vdd vssd tap_mdac

* supply, weight currents and a series source that reads the current returning through vss
vsupply vdd 0 {{vdd}}
vreturn vssd 0 0
iweight1 0 iw1 8u
iweight2 0 iw2 8u

* outputs held at 2.0 V through 50 ohm, 0.5 pF to ground
vholdp holdp 0 2.0
rloadp holdp ip 50
cloadp ip 0 0.5p
vholdm holdm 0 2.0
rloadm holdm im 50
cloadm im 0 0.5p

* a new code in the middle of every 5 ns period; the first period starts the stream and the next
* {periods} are averaged
{listing}
{sources}
vs s 0 0

* marks the middle of every period for the post step, and drives nothing
vclock clock 0 pulse(0 1 {PERIOD_NS / 2 - EDGE_NS / 2:g}n {EDGE_NS:g}n {EDGE_NS:g}n {PERIOD_NS - EDGE_NS:g}n {2 * PERIOD_NS:g}n)

.control
* static current at codes 63 and 64
op
let supply = v(vdd)
set high = "$&supply"
echo "* code i_vss" > clocked_op.dat
foreach point 63 64
  let rest = $point
  foreach bit 0 1 2 3 4 5 6
    let level = (rest - 2 * floor(rest / 2)) * $high
    alter vx$bit dc = $&level
    let rest = floor(rest / 2)
  end
  op
  let returned = i(vreturn)
  echo "$point $&returned" >> clocked_op.dat
  destroy all
end

tran 25p {stop:g}n 0 50p
wrdata clocked.dat i(vreturn) v(clock)
.endc
.end
"""


def main():
    DECK.write_text(deck(codes()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
