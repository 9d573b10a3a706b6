* Gurix behavioural loop

* loop values at typical
.param fref=100e6 nratio=32 fring=3.2e9 kring={0.18*fring}
.param icp=175u r1=10k c1=16p c2=0.64p
.param vrest=0.6 lead=300p vhigh=1.2

* reference, rising edges at 1 ns + k / fref
* It is made exactly as div_out is, so that the bridges see both edges
* with the same time step error.
bref ref 0 v={vhigh/2*(1+tanh(80*sin(2*pi*fref*(time-1n))))}

* ring and dividers
* Integrate only the excess phase of div_out (cycles at fref) so that the
* state stays small and the time step control keeps its precision.
bexcess 0 excess i={1n*kring*(v(vtune)-vrest)/nratio}
cexcess excess 0 1n
bdivider div 0 v={vhigh/2*(1+tanh(80*sin(2*pi*(fref*(time-1n)+v(excess)))))}

* detector
aref_in [ref div] [ref_d div_d] to_digital
apull high pull_high
aup high ref_d null reset up upb flop
adn high div_d null reset dn dnb flop
areset [up dn] reset and_delay
aout [up dn] [up_a dn_a] to_analog
.model to_digital adc_bridge(in_low={vhigh/2} in_high={vhigh/2} rise_delay=1p fall_delay=1p)
.model pull_high d_pullup(load=1f)
.model flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p ic=0)
.model and_delay d_and(rise_delay=95p fall_delay=20p)
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=15p t_fall=15p)

* pump and filter
bpump 0 vtune i={icp}*(v(up_a)-v(dn_a))
rzero vtune zero {r1}
czero zero 0 {c1}
cpole vtune 0 {c2}

* start in frequency lock with div_out 300 ps early
.ic v(vtune)={vrest} v(zero)={vrest} v(excess)={lead*fref}

* run 2 us with edges resolved to 1 ps
.control
echo "loop: 2 us transient from a 300 ps phase error"
save v(ref) v(div) v(vtune)
tran 1p 2u 0 1p uic
echo "loop: transient done, measuring edges"

* count the reference edges
meas tran last_ref when v(ref)=0.6 rise=last
let cycles = floor((last_ref - 1n) * 100e6 + 0.5) + 1
let worst = 0
let settle = 0
let k = 1

* compare every reference edge with its div_out edge
* Take each error as one trig and targ measure, because a time measured
* from zero keeps only seven digits. The loop counts as settled from the
* edge after the last error above 3 ps, 1% of the initial error.
while k <= cycles
  meas tran offset trig v(ref) val=0.6 rise=$&k targ v(div) val=0.6 rise=$&k
  if abs(offset) > 3e-12
    let settle = 1n + k * 10n
  end
  if k > cycles - 10
    if abs(offset) > worst
      let worst = abs(offset)
    end
  end
  let k = k + 1
end

let lock_error_ps = worst * 1e12
let settle_ns = settle * 1e9
print lock_error_ps
print settle_ns
print cycles
.endc
.end
