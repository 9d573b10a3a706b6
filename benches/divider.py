# Divider bench

import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.lib import ngspice, waves  # noqa: E402

FREQUENCIES = (2.2e9, 2.8e9, 3.5e9)
MODULUS = {0: 6, 1: 7, 2: 8}
PRESCALE = 4
RUN_PERIODS = 5
SETTLE_PERIODS = 1
STEPS_PER_CYCLE = 40
UNIT_CURRENT = 50e-6
LEVEL = ROOT / "spice" / "divider.spice"
LOADS = ROOT / "benches" / "loads.spice"

# Counter start state of each run, by frequency and code. Together they cover all eight
# states, and states 0 and 1 lie outside the divide-by-6 cycle.
INITIAL_STATES = {2.2e9: (0, 0, 2), 2.8e9: (1, 3, 4), 3.5e9: (7, 6, 5)}

DECK = """\
* divider at {ghz} GHz, ratio code {code}
.include {header}
.include {netlist}
.include {level}
.include {loads}
.options method=trap

* supplies, the divider on its own
vcc_div vcc_div 0 {{vcc}}
vdd_div vdd_div 0 {{vdd}}
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}

* vbn from a unit tail diode at the bias block's PTAT current
* This stands in for the bias block, whose forty HBT instances would double the run time.
iunit vcc vbn {unit_current}
xunit vbn vbn 0 0 sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u
xvbn_wire vbn 0 cparasitic c=1p

* ring-like quadrature drivers, about 0.4 V swing from 120 ohm
vsi si 0 sin({{vcc-0.5}} 0.3 {frequency} 0 0 0)
vsib sib 0 sin({{vcc-0.5}} 0.3 {frequency} 0 0 180)
vsq sq 0 sin({{vcc-0.5}} 0.3 {frequency} 0 0 270)
vsqb sqb 0 sin({{vcc-0.5}} 0.3 {frequency} 0 0 90)
{drivers}

* ratio code, held for the whole run
vm0 m0 0 {m0}
vm1 m1 0 {m1}

* divider, loaded by the detector and the logic counter
xdivider vcc_div vdd_div 0 ip in qp qn vbn m0 m1 div_out win divider
xcounter vdd 0 div_out logic_input

* detector input, the two gates that div drives in the pfd
xdetector_p detector div_out vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xdetector_n detector div_out 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u

* counter start state
.ic {initial}
.tran {step} {stop} 0 {step}
.control
run
meas tran icc avg i(vcc_div) from={start} to={stop}
meas tran idd avg i(vdd_div) from={start} to={stop}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(ip) v(in) v(div_out)
.endc
.end
"""

DRIVER = """\
xdrive_{phase}1 {negative} {base} tail_{phase} 0 npn13G2 Nx=1
xdrive_{phase}2 {positive} {base}b tail_{phase} 0 npn13G2 Nx=1
xload_{phase}1 vcc {positive} 0 rppd w=4u l=1.6u
xload_{phase}2 vcc {negative} 0 rppd w=4u l=1.6u
xtail_{phase} tail_{phase} vbn 0 0 sg13_hv_nmos w=24u l=1.5u ng=4 m=64 ad=3.6p as=5.4p pd=14.4u ps=26.4u
"""


def period(frequency):
    """One div_out period at the largest ratio, the unit of run length."""
    return PRESCALE * max(MODULUS.values()) / frequency


def deck(files, frequency, code, name, vdd, temp, steps=STEPS_PER_CYCLE):
    header, netlist = files
    unit_current = UNIT_CURRENT * (temp + 273.15) / 298.15
    step = 1 / (steps * frequency)
    drivers = DRIVER.format(phase="i", base="si", positive="ip", negative="in") + \
        DRIVER.format(phase="q", base="sq", positive="qp", negative="qn")
    state = INITIAL_STATES[frequency][code]
    initial = " ".join(f"v(xdivider.xtspc.q{bit})={vdd * (state >> bit & 1):.3f}" for bit in range(3))
    return DECK.format(ghz=f"{frequency / 1e9:.2f}", code=code, header=header, netlist=netlist, level=LEVEL,
                       loads=LOADS, frequency=f"{frequency:.6g}", drivers=drivers,
                       m0=f"{vdd * (code & 1):.3f}", m1=f"{vdd * (code >> 1 & 1):.3f}", initial=initial,
                       unit_current=f"{unit_current:.4g}", step=f"{step:.4g}",
                       stop=f"{RUN_PERIODS * period(frequency):.4g}",
                       start=f"{SETTLE_PERIODS * period(frequency):.4g}", name=name)


def count_errors(folder, name, frequency, code, vdd):
    """Output periods whose input-cycle count is wrong, plus periods missing from the run."""
    table = waves.read_table(Path(folder) / f"{name}.txt")
    time = table["time"]
    inputs = waves.crossings(time, table["v(ip)"] - table["v(in)"])
    outputs = waves.crossings(time, table["v(div_out)"], vdd / 2)
    ratio = PRESCALE * MODULUS[code]
    start = SETTLE_PERIODS * period(frequency)
    edges = outputs[outputs >= start]
    counts = [int(numpy.sum((inputs > first) & (inputs <= second))) for first, second in zip(edges[:-1], edges[1:])]
    expected = int((RUN_PERIODS - SETTLE_PERIODS) * period(frequency) * frequency / ratio) - 1
    wrong = sum(count != ratio for count in counts)
    missing = max(0, expected - len(counts))
    print(f"{name}: {len(counts)} periods of {sorted(set(counts))} input cycles, {wrong} wrong, {missing} missing",
          flush=True)
    return wrong + missing


def simulate(files, folder, frequency, code, vdd, temp):
    """Run one frequency and code; a step-size failure of the HBT model is retried once with a finer step."""
    name = f"divider_{round(frequency / 1e6)}_{code}"
    try:
        return name, ngspice.run(deck(files, frequency, code, name, vdd, temp), folder, name)
    except ngspice.SimulationError as error:
        if "Timestep too small" not in str(error):
            raise

        # The VBIC model now and then stalls the step control. A finer fixed step clears it
        # and measures the same circuit.
        print(f"{name}: {error}; retrying with a 25% finer step", flush=True)
        return name, ngspice.run(deck(files, frequency, code, name, vdd, temp, 1.25 * STEPS_PER_CYCLE), folder, name)


def main():
    header, netlist, folder = ngspice.signoff_files()
    corner = ngspice.corner()
    print(f"divider bench at corner {corner['name']}: {len(FREQUENCIES) * len(MODULUS)} runs", flush=True)

    # divide at each input frequency and ratio
    errors, vcc_ma, vdd_ma = 0, [], []
    for frequency in FREQUENCIES:
        for code in MODULUS:
            state = INITIAL_STATES[frequency][code]
            print(f"running {frequency / 1e9:.2f} GHz, code {code}, from counter state {state}", flush=True)
            name, log = simulate((header, netlist), folder, frequency, code, corner["vdd"], corner["temp"])
            found = ngspice.values(log, ("icc", "idd"))
            vcc_ma.append(-1e3 * found["icc"])
            vdd_ma.append(-1e3 * found["idd"])
            errors += count_errors(folder, name, frequency, code, corner["vdd"])

    # figures
    print(f"count_errors = {errors}")
    print(f"vcc_ma = {max(vcc_ma):.3f}")
    print(f"vdd_ma = {max(vdd_ma):.3f}")


if __name__ == "__main__":
    ngspice.entry("divider bench", main)
