# Divider bench

import concurrent.futures
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.lib import ngspice, waves  # noqa: E402

FREQUENCIES = (2.2e9, 2.8e9, 3.5e9)
MODULUS = {0: 6, 1: 7, 2: 8}
PRESCALE = 4
RUN_PERIODS = 2.5
SETTLE_PERIODS = 0.5
STEPS_PER_CYCLE = 40
WORKERS = 2

# Ring-tap frequencies of the prescaler sweep, which put 0.5 to 3.2 GHz on the second cml_div2
SWEEP = (1.0e9, 2.0e9, 3.0e9, 4.0e9, 5.0e9, 6.4e9)
SWEEP_SETTLE = 16
SWEEP_CYCLES = 16

# Keep the step at or below that of a 2.2 GHz run, because longer steps stall the step
# control in the drivers' VBIC devices at the lowest sweep frequencies.
STEP_FLOOR_HZ = 2.2e9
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

* ring-like quadrature drivers from about 130 ohm
* Their tails follow vbn as the ring's do, so the swing moves with the corner as the
* ring's own (0.17 to 0.22 V at fast, 0.28 to 0.32 V at slow).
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
wrdata {name}.txt v(ip) v(in) v(div_out) v(xdivider.clk)
.endc
.end
"""

DRIVER = """\
xdrive_{phase}1 {negative} {base} tail_{phase} 0 npn13G2 Nx=1
xdrive_{phase}2 {positive} {base}b tail_{phase} 0 npn13G2 Nx=1
xload_{phase}1 vcc {positive} 0 rppd w=4u l=1.6u
xload_{phase}2 vcc {negative} 0 rppd w=4u l=1.6u
xtail_{phase} tail_{phase} vbn 0 0 sg13_hv_nmos w=24u l=1.5u ng=4 m=36 ad=3.6p as=5.4p pd=14.4u ps=26.4u
"""


def period(frequency):
    """One div_out period at the largest ratio, the unit of run length."""
    return PRESCALE * max(MODULUS.values()) / frequency


def deck(files, frequency, code, name, vdd, temp, steps=STEPS_PER_CYCLE, span=None):
    """Deck of one run; span (settle, stop) in seconds replaces the count run's length."""
    header, netlist = files
    settle, stop = span or (SETTLE_PERIODS * period(frequency), RUN_PERIODS * period(frequency))
    unit_current = UNIT_CURRENT * (temp + 273.15) / 298.15
    step = 1 / (steps * max(frequency, STEP_FLOOR_HZ))
    drivers = DRIVER.format(phase="i", base="si", positive="ip", negative="in") + \
        DRIVER.format(phase="q", base="sq", positive="qp", negative="qn")
    state = INITIAL_STATES[frequency][code] if frequency in INITIAL_STATES else 0
    initial = " ".join(f"v(xdivider.xtspc.q{bit})={vdd * (state >> bit & 1):.3f}" for bit in range(3))
    return DECK.format(ghz=f"{frequency / 1e9:.2f}", code=code, header=header, netlist=netlist, level=LEVEL,
                       loads=LOADS, frequency=f"{frequency:.6g}", drivers=drivers,
                       m0=f"{vdd * (code & 1):.3f}", m1=f"{vdd * (code >> 1 & 1):.3f}", initial=initial,
                       unit_current=f"{unit_current:.4g}", step=f"{step:.4g}",
                       stop=f"{stop:.4g}", start=f"{settle:.4g}", name=name)


def cycle_counts(inputs, edges):
    """Input cycles in each output period, as the period over the mean input period, rounded.

    Counting input edges between output edges would flip at random where the chain's delay
    puts the output edges on input edges, as it does at typical.
    """
    if len(inputs) < 2:
        raise waves.MeasurementError(f"{len(inputs)} input edges, so no input period")
    cycle = (inputs[-1] - inputs[0]) / (len(inputs) - 1)
    return [int(round((second - first) / cycle)) for first, second in zip(edges[:-1], edges[1:])]


def count_errors(folder, name, frequency, code, vdd):
    """Output periods whose input-cycle count is wrong, plus periods missing from the run."""
    table = waves.read_table(Path(folder) / f"{name}.txt")
    time = table["time"]
    inputs = waves.crossings(time, table["v(ip)"] - table["v(in)"])
    outputs = waves.crossings(time, table["v(div_out)"], vdd / 2)
    ratio = PRESCALE * MODULUS[code]
    start = SETTLE_PERIODS * period(frequency)
    edges = outputs[outputs >= start]
    counts = cycle_counts(inputs, edges)
    expected = int((RUN_PERIODS - SETTLE_PERIODS) * period(frequency) * frequency / ratio) - 1
    wrong = sum(count != ratio for count in counts)
    missing = max(0, expected - len(counts))
    print(f"{name}: {len(counts)} periods of {sorted(set(counts))} input cycles, {wrong} wrong, {missing} missing",
          flush=True)
    return wrong + missing


def prescale_errors(folder, name, frequency, vdd):
    """cml2cmos output periods that hold other than PRESCALE input cycles after the settling cycles, plus missing ones."""
    table = waves.read_table(Path(folder) / f"{name}.txt")
    time = table["time"]
    start = SWEEP_SETTLE / frequency
    inputs = waves.crossings(time, table["v(ip)"] - table["v(in)"])
    outputs = waves.crossings(time, table["v(xdivider.clk)"], vdd / 2)
    edges = outputs[outputs >= start]
    counts = cycle_counts(inputs, edges)
    expected = SWEEP_CYCLES // PRESCALE - 1
    wrong = sum(count != PRESCALE for count in counts)
    missing = max(0, expected - len(counts))
    print(f"{name}: {len(counts)} clk periods of {sorted(set(counts))} input cycles, {wrong} wrong, {missing} missing",
          flush=True)
    return wrong + missing


def simulate(files, folder, frequency, code, vdd, temp, span=None, prefix="divider"):
    """Run one frequency and code; a step-size failure of the HBT model is retried once with a finer step."""
    name = f"{prefix}_{round(frequency / 1e6)}_{code}"
    try:
        return name, ngspice.run(deck(files, frequency, code, name, vdd, temp, span=span), folder, name)
    except ngspice.SimulationError as error:
        if "Timestep too small" not in str(error):
            raise

        # The VBIC model now and then stalls the step control. A finer fixed step clears it
        # and measures the same circuit.
        print(f"{name}: {error}; retrying with a 25% finer step", flush=True)
        return name, ngspice.run(deck(files, frequency, code, name, vdd, temp, 1.25 * STEPS_PER_CYCLE, span), folder, name)


def main():
    header, netlist, folder = ngspice.signoff_files(merge_units=True)
    corner = ngspice.corner()
    files, vdd, temp = (header, netlist), corner["vdd"], corner["temp"]
    jobs = [(frequency, code) for frequency in FREQUENCIES for code in MODULUS]
    print(f"divider bench at corner {corner['name']}: {len(jobs)} count runs and {len(SWEEP)} prescaler runs, "
          f"{WORKERS} at a time", flush=True)

    # Divide at each input frequency and ratio
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        counted = [pool.submit(simulate, files, folder, frequency, code, vdd, temp) for frequency, code in jobs]
        swept = [pool.submit(simulate, files, folder, frequency, 0, vdd, temp,
                             (SWEEP_SETTLE / frequency, (SWEEP_SETTLE + SWEEP_CYCLES) / frequency), "prescale")
                 for frequency in SWEEP]
        counted = [future.result() for future in counted]
        swept = [future.result() for future in swept]

    # Count ring cycles in each div_out period
    errors, vcc_ma, vdd_ma = 0, [], []
    for (frequency, code), (name, log) in zip(jobs, counted):
        found = ngspice.values(log, ("icc", "idd"))
        vcc_ma.append(-1e3 * found["icc"])
        vdd_ma.append(-1e3 * found["idd"])
        print(f"{name}: {frequency / 1e9:.2f} GHz, code {code}, from counter state {INITIAL_STATES[frequency][code]}",
              flush=True)
        errors += count_errors(folder, name, frequency, code, vdd)

    # Count input cycles in each prescaler period
    missed = sum(prescale_errors(folder, name, frequency, vdd) for frequency, (name, _) in zip(SWEEP, swept))

    print(f"count_errors = {errors}")
    print(f"prescale_errors = {missed}")
    print(f"vcc_ma = {max(vcc_ma):.3f}")
    print(f"vdd_ma = {max(vdd_ma):.3f}")


if __name__ == "__main__":
    ngspice.entry("divider bench", main, niceness=5)
