#!/usr/bin/env python3
# Bandwidth from vtune to the ring's tuning tails

import argparse
import os
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.lib import ngspice  # noqa: E402

CORNERS = {
    "typ": ("tt", "typ", 25.0, 1.2, 1.8),
    "slow": ("ss", "wcs", 125.0, 1.14, 1.71),
    "fast": ("ff", "bcs", -40.0, 1.26, 1.89),
}
VTUNE = (0.3, 0.6, 0.9)
TAIL_UNITS = 60
CROSSOVER_HZ = 5e6
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice"

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
osdi {models}/osdi/psp103.osdi
osdi {models}/osdi/r3_cmc.osdi
"""

DECK = """\
* tune_vi into the ring's tuning tails, vtune at {vtune} V
.lib {models}/models/cornerMOSlv.lib mos_{mos}
.lib {models}/models/cornerMOShv.lib mos_{mos}
.lib {models}/models/cornerRES.lib res_{passive}
.lib {models}/models/cornerCAP.lib cap_{passive}
.include {cell}
.option method=trap
.temp {temp}

* supplies and controls
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vtune vtune 0 dc {vtune} ac 1

* tuning converter and both stages' tuning tails
xtune vcc vdd 0 en vtune 0 vtn tune_vi
xtails tail vtn 0 0 sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u m={units}

* Hold the tails' drain about one Vbe under the ring's common mode, where the pair's emitters sit.
* The 1 ohm sense is noiseless so that .noise reads the tail current alone.
vtail held 0 {tail_v}
rsense held tail 1 noisy=0

.control
op
print v(vtn) i(vtail) i(vcc) v(xtune.{drain})
ac dec 40 10k 2g
wrdata tail.txt i(vtail) i(vtune)
noise v(tail) vtune dec 10 100k 10meg
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
"""


def response(path):
    """Frequency, complex tail current and complex vtune current of a wrdata file."""
    rows = numpy.loadtxt(path, ndmin=2)
    if rows.shape[1] < 6 or len(rows) < 10:
        raise ngspice.SimulationError(f"{path}: {rows.shape} is not an ac sweep of two currents")
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2], rows[:, 4] + 1j * rows[:, 5]


def noise_at(path, frequency):
    """Input-referred noise density of a wrdata file at frequency."""
    rows = numpy.loadtxt(path, ndmin=2)
    if rows.shape[1] < 2 or len(rows) < 10:
        raise ngspice.SimulationError(f"{path}: {rows.shape} is not a noise sweep")
    return numpy.interp(numpy.log(frequency), numpy.log(rows[:, 0]), rows[:, 1])


def bandwidth(frequency, current):
    """-3 dB frequency and the lag at the crossover of a low-pass response."""
    ratio = current / current[0]
    below = numpy.nonzero(numpy.abs(ratio) < 2 ** -0.5)[0]
    if not len(below) or below[0] == 0:
        raise ngspice.SimulationError("no -3 dB point inside the sweep")
    index = below[0]
    upper, lower = numpy.log(numpy.abs(ratio[index])), numpy.log(numpy.abs(ratio[index - 1]))
    share = (numpy.log(2 ** -0.5) - lower) / (upper - lower)
    pole = numpy.exp(numpy.log(frequency[index - 1]) + share * numpy.log(frequency[index] / frequency[index - 1]))
    lag = -numpy.degrees(numpy.angle(numpy.interp(CROSSOVER_HZ, frequency, ratio)))
    return pole, lag


def operating_point(log, drain):
    """vtn, tail current, supply current and the lv converter's drain of the deck's print line."""
    names = {"v(vtn)": "vtn", "i(vtail)": "tail", "i(vcc)": "supply", f"v(xtune.{drain})": "drain"}
    for name, label in names.items():
        log = log.replace(name, label)
    found = ngspice.values(log, names.values())
    return found["vtn"], found["tail"], -found["supply"], found["drain"]


def main():
    parser = argparse.ArgumentParser(description="vtune to tuning-tail bandwidth of a tune_vi netlist")
    parser.add_argument("--corner", choices=CORNERS, default="typ")
    parser.add_argument("--temp", type=float, help="move the corner's temperature")
    parser.add_argument("--vcc", type=float, help="move the corner's vcc")
    parser.add_argument("--passive", choices=("typ", "wcs", "bcs"), help="move the corner's resistors and capacitors")
    parser.add_argument("--vtune", type=float, nargs="+", default=VTUNE)
    parser.add_argument("--cell", type=Path, default=ROOT / "spice" / "tune_vi.spice")
    parser.add_argument("--drain", default="convert_drain", help="the lv converter's drain node inside the cell")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "vtn_pole")
    arguments = parser.parse_args()

    # Check the kit and the cell
    if not os.environ.get("PDK_ROOT"):
        sys.exit("vtn_pole: PDK_ROOT is not set")
    models = os.path.expandvars(MODELS)
    if not Path(models).is_dir():
        sys.exit(f"vtn_pole: {models} does not exist")
    if not arguments.cell.is_file():
        sys.exit(f"vtn_pole: {arguments.cell} does not exist")

    # Write one deck for each vtune point
    mos, passive, temp, vdd, vcc = CORNERS[arguments.corner]
    temp = temp if arguments.temp is None else arguments.temp
    vcc = vcc if arguments.vcc is None else arguments.vcc
    passive = arguments.passive or passive
    name = f"{arguments.corner}_{passive}_{temp:g}_{vcc:g}"
    folders = []
    for vtune in arguments.vtune:
        folder = arguments.out / f"{name}_{vtune:g}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT.format(models=models))
        folders.append(folder)
    print(f"vtn_pole: {arguments.cell.name} at {arguments.corner} ({passive} passives), {temp:g} C, vcc {vcc:g} V, "
          f"vtune {', '.join(map(str, arguments.vtune))} V")

    # Run the points one after another
    worst = None
    for vtune, folder in zip(arguments.vtune, folders):
        deck = DECK.format(vtune=vtune, models=models, mos=mos, passive=passive, cell=arguments.cell.resolve(),
                           temp=temp, vcc=vcc, vdd=vdd, units=TAIL_UNITS, drain=arguments.drain, tail_v=round(vcc - 1.0, 3))
        log = ngspice.run(deck, folder, "vtn_pole", minutes=5)
        vtn, tail, supply, drain = operating_point(log, arguments.drain)
        print(f"vtn_pole: vtune {vtune} V: vtn {vtn:.3f} V, lv drain {drain:.3f} V, tails {-tail * 1e3:.3f} mA, "
              f"tune_vi {supply * 1e6:.1f} uA from vcc")
        frequency, current, gate = response(folder / "tail.txt")
        pole, lag = bandwidth(frequency, current)
        load = numpy.interp(1e6, frequency, numpy.abs(gate.imag)) / (2 * numpy.pi * 1e6)
        noise = noise_at(folder / "noise.txt", 1e6)
        print(f"vtn_pole: vtune {vtune} V: -3 dB at {pole / 1e6:.1f} MHz, lag {lag:.1f} deg at {CROSSOVER_HZ / 1e6:g} MHz, "
              f"{load * 1e15:.0f} fF on vtune, {noise * 1e9:.0f} nV/rtHz at vtune at 1 MHz")
        worst = pole if worst is None else min(worst, pole)

    print(f"pole_mhz = {worst / 1e6:.2f}")


if __name__ == "__main__":
    main()
