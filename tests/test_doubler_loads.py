# Doubler load comparison tests

import math

import numpy
import pytest

from benches import doubler_loads
from benches.lib import waves

RING = 3.2e9
CORE = """* Ring core
.subckt ring_core vcc vss vbn vtn b0 b1 b2 b3 b4 ip in qp qn dbl_p dbl_n
xstage_i vcc vss ip in qp qn vbn vtn ring_stage
xdoubler vcc vss ip in qp qn vbn dbl_p dbl_n doubler
.ends ring_core
"""


def chain_table(ring=RING, stop=5.6e-9, doubled=0.08, fundamental=0.0008, output=0.3, offset=0.0, current=2.5e-3,
                quadrature=-90.0):
    """A final run with known tones: the ring, its quadrature, the doubler output and the forwarded clock."""
    time = numpy.arange(0, stop, 1e-12)
    phase = 2 * math.pi * ring * time
    ring_wave = 0.3 * numpy.sin(phase)
    quad_wave = 0.3 * numpy.sin(phase + math.radians(quadrature))
    doubler_wave = doubled * numpy.sin(2 * phase) + fundamental * numpy.sin(phase + 0.4)
    forwarded = output * numpy.sin(2 * phase + 1.1) + offset
    return {"time": time, "v(ip)": 1.5 + ring_wave / 2, "v(in)": 1.5 - ring_wave / 2,
            "v(qp)": 1.5 + quad_wave / 2, "v(qn)": 1.5 - quad_wave / 2,
            "v(dbl_p)": 0.9 + doubler_wave / 2, "v(dbl_n)": 0.9 - doubler_wave / 2,
            "v(fwd_p)": 1.2 + forwarded / 2, "v(fwd_n)": 1.2 - forwarded / 2,
            doubler_loads.SENSE: current + 0 * time}


def test_core_swaps_the_doubler_and_probes_its_supply():
    text = doubler_loads.core_text(CORE, "doubler_dynamic")
    assert "xdoubler vcc_doubler vss ip in qp qn vbn dbl_p dbl_n doubler_dynamic" in text
    assert "vdoubler vcc vcc_doubler 0" in text
    assert "xstage_i vcc vss ip in qp qn vbn vtn ring_stage" in text
    assert text.count("cparasitic") == 8
    assert "xwire_i_pair ip in cparasitic" in text
    product = doubler_loads.core_text(CORE, "doubler")
    assert "dbl_n doubler\n" in product and "doubler_dynamic" not in product


def test_core_without_one_doubler_fails():
    with pytest.raises(waves.MeasurementError):
        doubler_loads.core_text(CORE.replace("xdoubler", "* xdoubler"), "doubler")
    twice = CORE.replace(".ends", "xdoubler vcc vss ip in qp qn vbn dbl_p dbl_n doubler\n.ends")
    with pytest.raises(waves.MeasurementError):
        doubler_loads.core_text(twice, "doubler")


def test_deck_includes_the_variant_only_for_dynamic_loads():
    dynamic = doubler_loads.deck("h.spice", "n.spice", "core.spice", "dynamic", 5, 0.6, 1e-9, 1e-12, "t.txt")
    assert "doubler_dynamic.spice" in dynamic and ".include core.spice" in dynamic
    assert "vb0 b0 0 {vdd*1}" in dynamic and "vb1 b1 0 {vdd*0}" in dynamic and "vb2 b2 0 {vdd*1}" in dynamic
    assert "i(v.xring.xcore.vdoubler)" in dynamic
    regenerative = doubler_loads.deck("h.spice", "n.spice", "core.spice", "regenerative", 5, 0.6, 1e-9, 1e-12, "t.txt")
    assert "doubler_dynamic.spice" not in regenerative
    assert "rshunt" not in regenerative
    assert "rshunt=1e12" in doubler_loads.deck("h", "n", "c", "regenerative", 5, 0.6, 1e-9, 1e-12, "t", retry=True)


def test_residual_against_the_doubled_tone():
    time = numpy.arange(0, 10 / RING, 1e-12)
    phase = 2 * math.pi * RING * time
    small = 0.1 * numpy.sin(2 * phase) + 0.001 * numpy.cos(phase)
    assert doubler_loads.residual_dbc(time, small, RING, 0.0, 8) == pytest.approx(-40.0, abs=0.05)
    large = 0.01 * numpy.sin(2 * phase) + 0.1 * numpy.cos(phase)
    assert doubler_loads.residual_dbc(time, large, RING, 0.0, 8) == pytest.approx(20.0, abs=0.05)


def test_residual_without_a_tone_fails():
    time = numpy.arange(0, 10 / RING, 1e-12)
    with pytest.raises(waves.MeasurementError):
        doubler_loads.residual_dbc(time, 0.1 * numpy.sin(2 * math.pi * RING * time), RING, 0.0, 8)
    with pytest.raises(waves.MeasurementError):
        doubler_loads.residual_dbc(time, 0 * time, RING, 0.0, 20)


@pytest.mark.parametrize("quadrature, lag", [(-90.0, 90.0), (90.0, 270.0), (-30.0, 30.0)])
def test_quadrature_lag(quadrature, lag):
    time = numpy.arange(0, 6 / RING, 1e-12)
    phase = 2 * math.pi * RING * time
    found = doubler_loads.quadrature_lag_deg(time, numpy.sin(phase), numpy.sin(phase + math.radians(quadrature)),
                                             0.1 / RING, 4)
    assert found == pytest.approx(lag, abs=0.2)


def test_quadrature_lag_of_a_flat_phase_fails():
    time = numpy.arange(0, 6 / RING, 1e-12)
    with pytest.raises(waves.MeasurementError):
        doubler_loads.quadrature_lag_deg(time, numpy.sin(2 * math.pi * RING * time), 0.1 + 0 * time, 0.0, 4)


def test_chain_figures():
    found = doubler_loads.figures(chain_table(), RING)
    assert found["fout_ghz"] == pytest.approx(6.4, rel=1e-4)
    assert found["fwd_input_2f_mv"] == pytest.approx(80.0, rel=2e-3)
    assert found["fwd_output_2f_mv"] == pytest.approx(300.0, rel=2e-3)
    assert found["residual_f_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert found["duty_pct"] == pytest.approx(50.0, abs=0.05)
    assert found["alternation_ps"] == pytest.approx(0.0, abs=0.01)
    assert found["doubler_ma"] == pytest.approx(2.5)
    assert found["quadrature_lag_deg"] == pytest.approx(90.0, abs=0.2)


@pytest.mark.parametrize("offset, duty", [(0.03, 53.19), (-0.03, 46.81)])
def test_chain_duty_of_an_offset_clock(offset, duty):
    assert doubler_loads.figures(chain_table(offset=offset), RING)["duty_pct"] == pytest.approx(duty, abs=0.05)


def test_chain_with_a_missing_probe_or_clock_fails():
    table = chain_table()
    del table[doubler_loads.SENSE]
    with pytest.raises(waves.MeasurementError):
        doubler_loads.figures(table, RING)
    with pytest.raises(waves.MeasurementError):
        doubler_loads.figures(chain_table(output=0.0), RING)
    with pytest.raises(waves.MeasurementError):
        doubler_loads.figures(chain_table(stop=1.5e-9), RING)


class FakeChain:
    """Ring frequency linear in vtune and band; final runs read the ring scaled by final_scale."""

    variant = "regenerative"

    def __init__(self, slope=1e9, final_scale=1.0):
        self.slope, self.final_scale, self.searches, self.finals = slope, final_scale, [], []

    def frequency(self, band, vtune):
        return 3.6e9 - 0.05e9 * band + self.slope * (vtune - 0.6)

    def ring(self, band, vtune):
        self.searches.append((band, vtune))
        return self.frequency(band, vtune)

    def final(self, band, vtune):
        self.finals.append((band, vtune))
        return chain_table(ring=self.frequency(band, vtune) * self.final_scale)


def test_measure_lands_on_the_target():
    chain = FakeChain()
    found, point = doubler_loads.measure(chain, RING)
    assert found["fout_ghz"] == pytest.approx(6.4, rel=doubler_loads.TOLERANCE)
    assert chain.frequency(found["band"], found["vtune_v"]) == pytest.approx(RING, rel=1e-3)
    assert point == (found["band"], found["vtune_v"], pytest.approx(1e9))


@pytest.mark.parametrize("scale, direction", [(1.015, -1), (0.985, 1)])
def test_measure_corrects_a_miss_toward_the_target(scale, direction):
    chain = FakeChain(final_scale=scale)
    found, _ = doubler_loads.measure(chain, RING)
    assert len(chain.finals) == 2
    assert direction * (chain.finals[1][1] - chain.finals[0][1]) > 0
    assert found["fout_ghz"] == pytest.approx(6.4, rel=doubler_loads.TOLERANCE)


def test_hint_gives_way_to_the_variant_own_gain():
    chain = FakeChain(slope=1.7e9)
    found, point = doubler_loads.measure(chain, RING, (8, 0.8, 1.1e9))
    assert chain.searches[0] == (8, 0.8) and len(chain.searches) == 2
    assert point[2] == pytest.approx(1.7e9)
    assert len(chain.finals) == 1
    assert chain.frequency(8, found["vtune_v"]) == pytest.approx(RING, rel=1e-6)


def test_hint_outside_the_window_moves_the_band():
    class Faster(FakeChain):
        def frequency(self, band, vtune):
            return super().frequency(band, vtune) + 0.32e9
    chain = Faster()
    found, point = doubler_loads.measure(chain, RING, (8, 0.6, 1e9))
    assert found["band"] == 9 and point[0] == 9
    assert doubler_loads.VTUNE_LIMITS[0] <= found["vtune_v"] <= doubler_loads.VTUNE_LIMITS[1]
    assert chain.frequency(9, found["vtune_v"]) == pytest.approx(RING, rel=1e-6)
    slower = Faster()
    slower.frequency = lambda band, vtune: FakeChain.frequency(slower, band, vtune) - 0.32e9
    found, _ = doubler_loads.measure(slower, RING, (8, 0.6, 1e9))
    assert found["band"] == 7


def test_final_runs_correct_their_own_gain():
    class Steeper(FakeChain):
        def final(self, band, vtune):
            self.finals.append((band, vtune))
            start = self.finals[0][1]
            return chain_table(ring=RING * 1.03 + 2e9 * (vtune - start))
    chain = Steeper()
    found, point = doubler_loads.measure(chain, RING)
    assert len(chain.finals) == 3
    assert point[2] == pytest.approx(2e9)
    assert found["fout_ghz"] == pytest.approx(6.4, rel=1e-3)


def test_measure_after_three_misses_fails():
    class Drifting(FakeChain):
        def final(self, band, vtune):
            self.finals.append((band, vtune))
            return chain_table(ring=RING * 1.05)
    chain = Drifting()
    with pytest.raises(waves.MeasurementError):
        doubler_loads.measure(chain, RING)
    assert len(chain.finals) == 3


def test_search_of_a_ring_that_does_not_slow_fails():
    class Flat(FakeChain):
        def ring(self, band, vtune):
            return 3.2e9
    with pytest.raises(waves.MeasurementError):
        doubler_loads.measure(Flat(), RING)
