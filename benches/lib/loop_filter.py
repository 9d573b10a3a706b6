# Loop filter as built

import math

import numpy

from . import waves

FILTER_NOMINAL = (10e3, 48e-12, 0.64e-12)

# The filter is fitted up to 100 MHz, twenty times the crossover. Above it tune_vi's wide converter gate adds a
# conductance that rises with frequency, which left 8.5 % of the admittance unfitted at 1 GHz at the slow corner.
FILTER_FREQUENCIES = "dec 10 10k 100meg"


def filter_deck(header, netlist, vdd):
    """Small-signal impedance at vtune of the filter as built, with the idle pump and tune_vi on it."""
    return f"""* loop filter impedance
.include {header}
.include {netlist}

vvdd vdd 0 {{vdd}}
vvcc vcc 0 {{vcc}}
ven en 0 {{vdd}}
xbias vcc vdd 0 en vbn icp_ref bias
vhold hold 0 0
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vupb upb 0 {{vdd}}
vdnb dnb 0 {{vdd}}
vup up 0 0
vdn dn 0 0
xpump vdd 0 up upb dn dnb c0 c1 c2 icp_ref vtune charge_pump
xfilter vdd 0 vtune hold loop_filter
xtune vcc vdd 0 en vtune vbn vtn tune_vi

* test current, and a 1 Gohm path that sets the operating point at the hold level
iac 0 vtune dc 0 ac 1
rset vtune set 1g
vset set 0 {vdd / 2:.4f}
.nodeset v(vbn)=0.8 v(icp_ref)=0.7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac {FILTER_FREQUENCIES}
let z_re = real(v(vtune))
let z_im = imag(v(vtune))
wrdata filter.txt z_re z_im
.endc
.end
"""


def filter_admittance(omega, r1, c1, c2, leak):
    return leak + 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r1 * c1)


def fit_filter(frequency, impedance, start=FILTER_NOMINAL):
    """(R1, C1, C2, leak) that fit Y = G + jwC2 + jwC1 / (1 + jwR1C1) to the measured impedance.

    Levenberg-Marquardt on the relative error of Y, with R1, C1 and C2 in logarithms and G scaled by the
    admittance of C1 at the lowest frequency.
    """
    frequency, impedance = numpy.asarray(frequency, float), numpy.asarray(impedance, complex)
    if len(frequency) < 6 or not numpy.all(numpy.isfinite(impedance)) or numpy.any(impedance == 0):
        raise waves.MeasurementError("filter run holds fewer than 6 usable points")
    omega = 2 * math.pi * frequency
    measured = 1 / impedance
    unit = omega[0] * start[1]

    def parts(vector):
        return (*numpy.exp(vector[:3]), vector[3] * unit)

    def residual(vector):
        error = (filter_admittance(omega, *parts(vector)) - measured) / numpy.abs(measured)
        return numpy.concatenate((error.real, error.imag))

    vector = numpy.array([*numpy.log(start), 0.0])
    damping = 1e-3
    cost = numpy.sum(residual(vector) ** 2)
    for _ in range(200):
        jacobian = numpy.column_stack([(residual(vector + step) - residual(vector)) / 1e-7
                                       for step in numpy.eye(4) * 1e-7])
        error = residual(vector)
        normal = jacobian.T @ jacobian
        change = numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal)), -jacobian.T @ error)
        trial = numpy.sum(residual(vector + change) ** 2)
        if trial < cost:
            vector, damping = vector + change, damping / 3
            done = cost - trial < 1e-14 * max(cost, 1e-30)
            cost = trial
            if done:
                break
        else:
            damping *= 10
    worst = float(numpy.max(numpy.abs(residual(vector))))
    if not numpy.all(numpy.isfinite(vector)) or worst > 0.05:
        raise waves.MeasurementError(f"filter fit leaves a {100 * worst:.1f} % error in the admittance")
    r1, c1, c2, leak = (float(value) for value in parts(vector))
    zero, pole = 1 / (2 * math.pi * r1 * c1), (c1 + c2) / (2 * math.pi * r1 * c1 * c2)
    if not frequency[0] < zero < pole / 2 < frequency[-1]:
        raise waves.MeasurementError(f"filter fit puts the zero at {zero:.3g} Hz and the pole at {pole:.3g} Hz, "
                                     f"outside the run's {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    return r1, c1, c2, leak
