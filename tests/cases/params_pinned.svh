// Loop-model parameters with a ring that saturates at the top rail
localparam real VDD = 1.2;
localparam real REF_DELAY = 150e-12;
localparam real DIV_DELAY = 250e-12;
localparam real R1 = 10e3;
localparam real C1 = 40e-12;
localparam real C2 = 0.64e-12;
localparam real ICP_UNIT = 12.5e-6;

// Ring that every band runs at 3.2 GHz with vtune at vdd
// The gain is 18 %/V below vdd/2 and flattens above it, so a loop whose ring is
// scaled a little slow pushes vtune to the rail and stays there.
localparam int VTUNE_POINTS = 5;

function automatic real vtune_point(input int i);
  case (i)
    0: vtune_point = 0.0;
    1: vtune_point = 0.3;
    2: vtune_point = 0.6;
    3: vtune_point = 0.9;
    default: vtune_point = 1.2;
  endcase
endfunction

function automatic real ring_hz_band0(input int i);
  case (i)
    0: ring_hz_band0 = 2.8224e9;
    1: ring_hz_band0 = 2.9952e9;
    2: ring_hz_band0 = 3.168e9;
    3: ring_hz_band0 = 3.1936e9;
    default: ring_hz_band0 = 3.2e9;
  endcase
endfunction

function automatic real ring_hz_band16(input int i);
  ring_hz_band16 = ring_hz_band0(i);
endfunction

function automatic real ring_hz_band31(input int i);
  ring_hz_band31 = ring_hz_band0(i);
endfunction

// Detector gain of 1.5 within 20 ps of zero, 1 beyond
localparam int PHASE_POINTS = 7;

function automatic real phase_point(input int i);
  case (i)
    0: phase_point = -1e-9;
    1: phase_point = -0.1e-9;
    2: phase_point = -20e-12;
    3: phase_point = 0.0;
    4: phase_point = 20e-12;
    5: phase_point = 0.1e-9;
    default: phase_point = 1e-9;
  endcase
endfunction

function automatic real charge_per_amp(input int i);
  case (i)
    0: charge_per_amp = -1.01e-9;
    1: charge_per_amp = -0.11e-9;
    2: charge_per_amp = -30e-12;
    3: charge_per_amp = 0.0;
    4: charge_per_amp = 30e-12;
    5: charge_per_amp = 0.11e-9;
    default: charge_per_amp = 1.01e-9;
  endcase
endfunction

// Pump headroom towards the rails
function automatic real up_share(input int i);
  case (i)
    0: up_share = 1.02;
    1: up_share = 1.0;
    2: up_share = 1.0;
    3: up_share = 0.97;
    default: up_share = 0.0;
  endcase
endfunction

function automatic real dn_share(input int i);
  case (i)
    0: dn_share = 0.0;
    1: dn_share = 0.97;
    2: dn_share = 1.0;
    3: dn_share = 1.0;
    default: dn_share = 1.02;
  endcase
endfunction

// Tuning tails with a pole near 30 MHz, rising with vtune
localparam int TUNE_POINTS = 3;

function automatic real tune_point(input int i);
  case (i)
    0: tune_point = 0.3;
    1: tune_point = 0.6;
    default: tune_point = 0.9;
  endcase
endfunction

function automatic real tune_pole_hz(input int i);
  case (i)
    0: tune_pole_hz = 22e6;
    1: tune_pole_hz = 29e6;
    default: tune_pole_hz = 34e6;
  endcase
endfunction
