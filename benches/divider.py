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
SEGMENT_PERIODS = 4
SETTLE_PERIODS = 1
STEPS_PER_CYCLE = 40
EDGE = 100e-12
INITIAL_STATES = {2.2e9: 0, 2.8e9: 1, 3.5e9: 7}
LEVEL = ROOT / "spice" / "divider.spice"
LOADS = ROOT / "benches" / "loads.spice"

DECK = """\
* divider at {ghz} GHz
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

* bias, with the pump's reference diode on icp_ref
xbias vcc vdd 0 vdd vbn icp_ref bias
xicp_diode icp_ref icp_ref vdd vdd sg13_lv_pmos w=16u l=0.5u ad=4.8p as=4.8p pd=32.6u ps=32.6u

* ring-like quadrature drivers, 0.35 V swing from 110 ohm
vsi si 0 sin({{vcc-0.5}} 0.3 {frequency} 0 0 0)
vsib sib 0 sin({{vcc-0.5}} 0.3 {frequency} 0 0 180)
vsq sq 0 sin({{vcc-0.5}} 0.3 {frequency} 0 0 270)
vsqb sqb 0 sin({{vcc-0.5}} 0.3 {frequency} 0 0 90)
{drivers}

* ratio code, one segment each
vm0 m0 0 pwl({m0})
vm1 m1 0 pwl({m1})

* divider, loaded by the detector and the logic counter
xdivider vcc_div vdd_div 0 ip in qp qn vbn m0 m1 div_out divider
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
xtail_{phase} tail_{phase} vbn 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=64 ad=0.6p as=0.6p pd=4.6u ps=4.6u
"""


def segment_length(frequency):
    """Length of one ratio-code segment: SEGMENT_PERIODS output periods at the largest ratio."""
    return SEGMENT_PERIODS * PRESCALE * max(MODULUS.values()) / frequency


def code_waves(frequency, vdd):
    """PWL points for m0 and m1 that step through the codes, one segment each."""
    length = segment_length(frequency)
    points = {0: [], 1: []}
    for index, code in enumerate(MODULUS):
        for bit in (0, 1):
            level = vdd if code >> bit & 1 else 0.0
            start = index * length
            points[bit] += [f"{start + (EDGE if index else 0):.4e} {level}", f"{start + length:.4e} {level}"]
    return " ".join(points[0]), " ".join(points[1])


def deck(files, frequency, name, vdd, steps=STEPS_PER_CYCLE):
    header, netlist = files
    step = 1 / (steps * frequency)
    stop = len(MODULUS) * segment_length(frequency)
    m0, m1 = code_waves(frequency, vdd)
    drivers = DRIVER.format(phase="i", base="si", positive="ip", negative="in") + \
        DRIVER.format(phase="q", base="sq", positive="qp", negative="qn")
    state = INITIAL_STATES[frequency]
    initial = " ".join(f"v(xdivider.xtspc.q{bit})={vdd * (state >> bit & 1):.3f}" for bit in range(3))
    return DECK.format(ghz=f"{frequency / 1e9:.2f}", header=header, netlist=netlist, level=LEVEL, loads=LOADS,
                       frequency=f"{frequency:.6g}", drivers=drivers, m0=m0, m1=m1, initial=initial,
                       step=f"{step:.4g}", stop=f"{stop:.4g}", start=f"{SETTLE_PERIODS * 32 / frequency:.4g}",
                       name=name)


def count_errors(folder, name, frequency, vdd):
    """Output periods whose input-cycle count is wrong, plus periods missing from each segment."""
    table = waves.read_table(Path(folder) / f"{name}.txt")
    time = table["time"]
    inputs = waves.crossings(time, table["v(ip)"] - table["v(in)"])
    outputs = waves.crossings(time, table["v(div_out)"], vdd / 2)
    length = segment_length(frequency)
    errors = 0
    for index, (code, modulus) in enumerate(MODULUS.items()):
        start = index * length + SETTLE_PERIODS * PRESCALE * max(MODULUS.values()) / frequency
        stop = (index + 1) * length
        edges = outputs[(outputs >= start) & (outputs < stop)]
        counts = [int(numpy.sum((inputs > first) & (inputs <= second))) for first, second in zip(edges[:-1], edges[1:])]
        expected = int((stop - start) * frequency / (PRESCALE * modulus)) - 1
        wrong = sum(count != PRESCALE * modulus for count in counts)
        missing = max(0, expected - len(counts))
        print(f"{name}: code {code}, {len(counts)} periods of {sorted(set(counts))} input cycles, "
              f"{wrong} wrong, {missing} missing", flush=True)
        errors += wrong + missing
    return errors


def simulate(files, folder, frequency, vdd):
    """Run one frequency; a step-size failure of the HBT model is retried once with a finer step."""
    name = f"divider_{round(frequency / 1e6)}"
    try:
        return name, ngspice.run(deck(files, frequency, name, vdd), folder, name)
    except ngspice.SimulationError as error:
        if "Timestep too small" not in str(error):
            raise

        # The VBIC model now and then stalls the step control on a smooth waveform. A finer
        # fixed step clears it and measures the same circuit.
        print(f"{name}: {error}; retrying with a 20% finer step", flush=True)
        return name, ngspice.run(deck(files, frequency, name, vdd, 1.25 * STEPS_PER_CYCLE), folder, name)


def main():
    header, netlist, folder = ngspice.signoff_files()
    corner = ngspice.corner()
    print(f"divider bench at corner {corner['name']}: {len(FREQUENCIES)} runs, codes "
          f"{', '.join(str(code) for code in MODULUS)} in turn", flush=True)

    # divide at each input frequency
    errors, vcc_ma, vdd_ma = 0, [], []
    for frequency in FREQUENCIES:
        print(f"running {frequency / 1e9:.2f} GHz from counter state {INITIAL_STATES[frequency]}", flush=True)
        name, log = simulate((header, netlist), folder, frequency, corner["vdd"])
        found = ngspice.values(log, ("icc", "idd"))
        vcc_ma.append(-1e3 * found["icc"])
        vdd_ma.append(-1e3 * found["idd"])
        errors += count_errors(folder, name, frequency, corner["vdd"])

    # figures
    print(f"count_errors = {errors}")
    print(f"vcc_ma = {max(vcc_ma):.3f}")
    print(f"vdd_ma = {max(vdd_ma):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waves.MeasurementError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
