# Drawn ring core bench

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import ring  # noqa: E402
from benches.lib import ngspice, waves  # noqa: E402

BAND = 0
VTUNE = 0.9
EXPECTED_HZ = ring.END_RANGE[0]
CYCLES = ring.BAND_CYCLES
DOUBLER_TOLERANCE = 0.01
NAME = "core_00_0900"
AROUND = ("bias", "tune_vi", "fwd_buffer", "quad_buffer", "cml_div2", "cml_div2_light", "cml2cmos")

DECK = """\
* ring core band {band} at vtune {vtune} V
.include {header}
.include {netlist}
{around}
.include {root}/benches/loads.spice
.options method=trap
* starting guess for the bias, which the operating point of the extracted core needs at some bands
.nodeset v(vbn)=0.8 v(icp_ref)=0.7

* supplies and controls
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
vtune vtune 0 {vtune}
{bits}

* bias, with the pump's reference diode on icp_ref, and the tuning converter
xbias vcc vdd 0 vdd vbn icp_ref bias
xicp_diode icp_ref vdd pump_reference
xtune vcc vdd 0 vdd vtune vbn vtn tune_vi

* the drawn core
xcore vcc 0 vbn vtn b0 b1 b2 b3 b4 ip in qp qn dbl_p dbl_n ring_core

* forwarded clock and its link driver
xfwd vcc 0 dbl_p dbl_n vbn fwd_p fwd_n fwd_buffer
xlink vcc 0 fwd_p fwd_n link_input

* serializer clock buffers and their inputs
xquad_i vcc 0 ip in vbn ser_ip ser_in quad_buffer
xquad_q vcc 0 qp qn vbn ser_qp ser_qn quad_buffer
xserial_i vcc 0 ser_ip ser_in serial_input
xserial_q vcc 0 ser_qp ser_qn serial_input

* feedback divider up to the TSPC divider's clock input, as the ring bench loads it
xwip ip 0 cparasitic c=10f ; wire estimate
xwin in 0 cparasitic c=10f ; wire estimate
xwqp qp 0 cparasitic c=10f ; wire estimate
xwqn qn 0 cparasitic c=10f ; wire estimate
xdiv1 vcc 0 ip in vbn half_p half_n master_p master_n cml_div2
xwmp master_p 0 cparasitic c=5f ; wire estimate
xwmn master_n 0 cparasitic c=5f ; wire estimate
xwhp half_p 0 cparasitic c=5f ; wire estimate
xwhn half_n 0 cparasitic c=5f ; wire estimate
* followers on both latches of xdiv1
xfollow_half_p vcc half_p follow_half_p 0 npn13G2 Nx=1 ; smallest device, least load on the latch
xfollow_half_n vcc half_n follow_half_n 0 npn13G2 Nx=1 ; smallest device, least load on the latch
xfollow_master_p vcc master_p follow_master_p 0 npn13G2 Nx=1 ; smallest device, least load on the latch
xfollow_master_n vcc master_n follow_master_n 0 npn13G2 Nx=1 ; smallest device, least load on the latch
xfollow_tail_half_p follow_half_p vbn 0 0 sg13_hv_nmos w=24u l=1.5u ng=4 m=2 ad=3.6p as=5.4p pd=14.4u ps=26.4u ; two units, 100 uA, pulls xdiv2's clock down within half a 3.2 GHz cycle
xfollow_tail_half_n follow_half_n vbn 0 0 sg13_hv_nmos w=24u l=1.5u ng=4 m=2 ad=3.6p as=5.4p pd=14.4u ps=26.4u ; two units, 100 uA, pulls xdiv2's clock down within half a 3.2 GHz cycle
xfollow_tail_master_p follow_master_p vbn 0 0 sg13_hv_nmos w=24u l=1.5u ng=4 m=2 ad=3.6p as=5.4p pd=14.4u ps=26.4u ; as the slave's follower
xfollow_tail_master_n follow_master_n vbn 0 0 sg13_hv_nmos w=24u l=1.5u ng=4 m=2 ad=3.6p as=5.4p pd=14.4u ps=26.4u ; as the slave's follower
xwfhp follow_half_p 0 cparasitic c=5f ; wire estimate
xwfhn follow_half_n 0 cparasitic c=5f ; wire estimate
xwfmp follow_master_p 0 cparasitic c=5f ; wire estimate
xwfmn follow_master_n 0 cparasitic c=5f ; wire estimate
* passive copy of xdiv2's clock input on the master followers
xbalance_coupling_p balance_p follow_master_p cap_cmim w=5.6u l=5.6u ; 48 fF, as xdiv2's coupling
xbalance_coupling_n balance_n follow_master_n cap_cmim w=5.6u l=5.6u ; 48 fF, as xdiv2's coupling
xbalance_gate_p balance_p 0 cap_cmim w=3.6u l=3.6u ; about 19 fF, xdiv2's two tail gates
xbalance_gate_n balance_n 0 cap_cmim w=3.6u l=3.6u ; about 19 fF, xdiv2's two tail gates
xbalance_wire_p balance_p 0 cparasitic c=3f ; wire estimate
xbalance_wire_n balance_n 0 cparasitic c=3f ; wire estimate
xbalance_bias_p balance_p 0 0 rppd w=0.5u l=76u ; 40 kohm, as xdiv2's gate bias
xbalance_bias_n balance_n 0 0 rppd w=0.5u l=76u ; 40 kohm, as xdiv2's gate bias
xdummy vcc 0 qp qn vbn dummy_p dummy_n dummy_master_p dummy_master_n cml_div2
xwdp dummy_p 0 cparasitic c=5f ; wire estimate
xwdn dummy_n 0 cparasitic c=5f ; wire estimate
xwdmp dummy_master_p 0 cparasitic c=5f ; wire estimate
xwdmn dummy_master_n 0 cparasitic c=5f ; wire estimate
xdiv2 vcc 0 follow_half_p follow_half_n vbn quarter_p quarter_n cml_div2_light
xwqtp quarter_p 0 cparasitic c=5f ; wire estimate
xwqtn quarter_n 0 cparasitic c=5f ; wire estimate
xconv vdd 0 quarter_p quarter_n clk cml2cmos
xwclk clk 0 cparasitic c=5f ; wire estimate
xclock_load_1 vdd 0 clk logic_input
xclock_load_2 vdd 0 clk logic_input

* kick the ring off its balanced point, then let go
ikick vcc ip pwl(0 0 10p 200u 100p 200u 150p 0)
.tran {step} {stop}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(ip) v(in) v(dbl_p) v(dbl_n)
.endc
.end
"""


def deck(files, band=BAND, vtune=VTUNE, name=NAME, expected_hz=EXPECTED_HZ, cycles=CYCLES + 1.5):
    header, netlist = files
    bits = "\n".join(f"vb{bit} b{bit} 0 {'{vdd}' if band >> bit & 1 else 0}" for bit in range(5))
    step, stop = ring.timing(*expected_hz, cycles)
    around = "\n".join(f".include {ROOT}/spice/{block}.spice" for block in AROUND)
    return DECK.format(band=band, vtune=vtune, header=header, netlist=netlist, root=ROOT, bits=bits, around=around,
                       step=f"{step:.4g}", stop=f"{stop:.4g}", name=name)


def doubler_frequency(folder, name, ring_hz, cycles=CYCLES):
    """Frequency of v(dbl_p) - v(dbl_n) over the last 2 x cycles periods, an even count so alternation cancels."""
    table = waves.read_table(Path(folder) / f"{name}.txt")
    missing = [column for column in ("v(dbl_p)", "v(dbl_n)") if column not in table]
    if missing:
        raise waves.MeasurementError(f"{name}: no {', '.join(missing)} in the run")
    time = table["time"]
    rises = waves.crossings(time, table["v(dbl_p)"] - table["v(dbl_n)"])
    rises = rises[rises >= ring.SETTLE]
    periods = 2 * cycles
    if len(rises) < periods + 1:
        raise waves.MeasurementError(f"{name}: {len(rises)} doubler edges after {ring.SETTLE:.3g} s, {periods + 1} needed")
    last = rises[-(periods + 1):]
    period = (last[-1] - last[0]) / periods
    if time[-1] - last[-1] > 1.5 * max(period, 1 / (2 * ring_hz)):
        raise waves.MeasurementError(f"{name}: no doubler edge in the last {1e12 * (time[-1] - last[-1]):.0f} ps")
    return 1 / period


def main():
    header, netlist, folder = ngspice.signoff_files()
    corner = ngspice.corner()
    print(f"core bench at corner {corner['name']}: ring core at band {BAND}, vtune {VTUNE} V", flush=True)
    ngspice.run(deck((header, netlist)), folder, NAME, minutes=15)
    print("core bench: run finished, measuring", flush=True)

    ring_hz = ring.ring_frequency(folder, NAME, CYCLES)
    doubled_hz = doubler_frequency(folder, NAME, ring_hz)
    print(f"ring_ghz = {ring_hz / 1e9:.4f}")
    print(f"doubler_ghz = {doubled_hz / 1e9:.4f}")
    error = doubled_hz / (2 * ring_hz) - 1
    if abs(error) > DOUBLER_TOLERANCE:
        raise waves.MeasurementError(f"the doubler output runs at {doubled_hz / 1e9:.4f} GHz, "
                                     f"{100 * error:+.2f} % off twice the ring's {ring_hz / 1e9:.4f} GHz")
    print(f"fout_high_ghz = {2 * ring_hz / 1e9:.4f}")


if __name__ == "__main__":
    ngspice.entry("core bench", main)
