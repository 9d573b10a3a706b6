// Loop-model functions
// Include after gurix_params.svh.

localparam real C_TOTAL = C1 + C2;
localparam real FILTER_TAU = R1 * C1 * C2 / C_TOTAL;
localparam real REF_PERIOD = 10e-9;
localparam real PI = 3.141592653589793;

// Pump current in units of ICP_UNIT, Icp = ICP_UNIT x (PUMP_BASE_UNITS + icp)
localparam real PUMP_BASE_UNITS = 143.0 / 56.0;

// Read the time in seconds
// $realtime is divided, never multiplied, because Verilator 5.046 rounds it to
// whole time units in a product with a constant.
`ifndef SECONDS_NOW
`define SECONDS_NOW ($realtime / 1e9)
`endif

// Find the vtune segment
function automatic int vtune_segment(input real vtune);
  int i;
  vtune_segment = 0;
  for (i = 1; i < VTUNE_POINTS - 1; i++)
    if (vtune >= vtune_point(i)) vtune_segment = i;
endfunction

function automatic real vtune_fraction(input real vtune, input int i);
  vtune_fraction = (vtune - vtune_point(i)) / (vtune_point(i + 1) - vtune_point(i));
endfunction

// Interpolate the ring in vtune, then the period quadratic in band
// The fitted bands are 0, 16 and 31.
function automatic real ring_hz(input int band, input real vtune);
  int i;
  real x, fast, middle, slow, period;
  i = vtune_segment(vtune);
  x = vtune_fraction(vtune, i);
  fast = ring_hz_band0(i) + x * (ring_hz_band0(i + 1) - ring_hz_band0(i));
  middle = ring_hz_band16(i) + x * (ring_hz_band16(i + 1) - ring_hz_band16(i));
  slow = ring_hz_band31(i) + x * (ring_hz_band31(i + 1) - ring_hz_band31(i));
  period = (band - 16.0) * (band - 31.0) / 496.0 / fast
         - band * (band - 31.0) / 240.0 / middle
         + band * (band - 16.0) / 465.0 / slow;
  ring_hz = 1.0 / period;
endfunction

// Interpolate the tails' pole in vtune, held beyond the fitted points
function automatic real tune_pole_at(input real vtune);
  int i, last;
  real x;
  last = TUNE_POINTS - 1;
  if (vtune <= tune_point(0)) begin
    tune_pole_at = tune_pole_hz(0);
  end else if (vtune >= tune_point(last)) begin
    tune_pole_at = tune_pole_hz(last);
  end else begin
    i = 0;
    for (int k = 1; k < last; k++)
      if (vtune >= tune_point(k)) i = k;
    x = (vtune - tune_point(i)) / (tune_point(i + 1) - tune_point(i));
    tune_pole_at = tune_pole_hz(i) + x * (tune_pole_hz(i + 1) - tune_pole_hz(i));
  end
endfunction

// Follow vtune through the tails' first-order lag
// vtune is taken as a ramp from start to stop over dt, for which the step is
// exact: y(dt) = stop - r tau + (lagged - start + r tau) exp(-dt / tau).
function automatic real tune_lag(input real lagged, input real start, input real stop, input real dt);
  real tau, rate;
  tau = 1.0 / (2.0 * PI * tune_pole_at((start + stop) / 2.0));
  if (dt > 0.0) begin
    rate = (stop - start) / dt;
    tune_lag = stop - rate * tau + (lagged - start + rate * tau) * $exp(-dt / tau);
  end else begin
    tune_lag = lagged;
  end
endfunction

function automatic real pump_share(input bit up, input real vtune);
  int i;
  real x, low, high;
  i = vtune_segment(vtune);
  x = vtune_fraction(vtune, i);
  low = up ? up_share(i) : dn_share(i);
  high = up ? up_share(i + 1) : dn_share(i + 1);
  pump_share = low + x * (high - low);
  if (pump_share < 0.0) pump_share = 0.0;
endfunction

function automatic bit phase_in_fit(input real phase);
  phase_in_fit = phase >= phase_point(0) - 1e-15 && phase <= phase_point(PHASE_POINTS - 1) + 1e-15;
endfunction

// Interpolate charge per amp in phase
// Beyond the fitted span a tri-state detector pumps for the whole gap, so the
// table is extended with unit slope.
function automatic real charge_per_amp_at(input real phase);
  int i, last;
  real x;
  last = PHASE_POINTS - 1;
  if (phase <= phase_point(0)) begin
    charge_per_amp_at = charge_per_amp(0) + (phase - phase_point(0));
  end else if (phase >= phase_point(last)) begin
    charge_per_amp_at = charge_per_amp(last) + (phase - phase_point(last));
  end else begin
    i = 0;
    for (int k = 1; k < last; k++)
      if (phase >= phase_point(k)) i = k;
    x = (phase - phase_point(i)) / (phase_point(i + 1) - phase_point(i));
    charge_per_amp_at = charge_per_amp(i) + x * (charge_per_amp(i + 1) - charge_per_amp(i));
  end
endfunction

// Filter under a constant current
// The state is the mean of both capacitor voltages weighted by charge and the
// difference across R1, which decays with FILTER_TAU.
function automatic real filter_mean(input real v1, input real v2);
  filter_mean = (C1 * v1 + C2 * v2) / C_TOTAL;
endfunction

function automatic real filter_difference(input real v1, input real v2, input real current, input real dt);
  real settled;
  settled = current * R1 * C1 / C_TOTAL;
  filter_difference = settled + (v2 - v1 - settled) * $exp(-dt / FILTER_TAU);
endfunction

function automatic real filter_vtune(input real v1, input real v2, input real current, input real dt);
  filter_vtune = filter_mean(v1, v2) + current * dt / C_TOTAL
               + C1 / C_TOTAL * filter_difference(v1, v2, current, dt);
endfunction

function automatic real filter_vzero(input real v1, input real v2, input real current, input real dt);
  filter_vzero = filter_mean(v1, v2) + current * dt / C_TOTAL
               - C2 / C_TOTAL * filter_difference(v1, v2, current, dt);
endfunction

function automatic real clamp_rails(input real v);
  clamp_rails = v < 0.0 ? 0.0 : (v > VDD ? VDD : v);
endfunction

// Read vtune a time dt after the filter state
// The pump runs out of headroom at the rails, so the reading is held there.
function automatic real vtune_from(input real v1, input real v2, input real current, input real dt);
  vtune_from = clamp_rails(filter_vtune(v1, v2, current, dt > 0.0 ? dt : 0.0));
endfunction
