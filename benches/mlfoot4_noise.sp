mlfoot4_noise: tsz_mlfoot4_1 noise margins, common (every A and B) and single-side (every A, every B)

* supply
vsupply vdd 0 {vdd}

* clock and noise pulse
* CLK rises at 200 ps, 0 to VDD in 50 ps, and stays high for 5 ns between its 50% points
* (225 ps to 5225 ps). The pulse rises on the same ramp, so its 50% point sits on CLK's, and
* falls only after CLK is low again. The search sets units, the amplitude in 1/640 of VDD
* (0.0125 VDD over 8), so that every probe is a whole number or a binary fraction of one
* and reaches alterparam exactly.
* aside and bside switch the pulse on the A and B inputs: both for the common case, A alone for
* the single-side case and B alone for its B-side twin.
.param units=0 aside=1 bside=1
vclk clk 0 pwl(0 0 200p 0 250p {vdd} 5200p {vdd} 5250p 0)
va pulse_a 0 pwl(0 0 200p 0 250p {aside*units*vdd/640} 5300p {aside*units*vdd/640} 5350p 0)
vb pulse_b 0 pwl(0 0 200p 0 250p {bside*units*vdd/640} 5300p {bside*units*vdd/640} 5350p 0)

* cell and load
*    A0      A1      A2      A3      B0      B1      B2      B3      CLK MISS VDD VSS
xdut pulse_a pulse_a pulse_a pulse_a pulse_b pulse_b pulse_b pulse_b clk miss vdd 0 tsz_mlfoot4_1
cload miss 0 10f

* Search state lives in the const plot. Every probe destroys its transient afterwards, which
* also brings const back as the current plot, and hands its verdict over in the variable pass.
.control
setplot const
let side = -1
let low = 0
let high = 0
let step = 1
let halvings = 0

while side lt 3

  * next probe
  * side -1 is the single probe at zero amplitude, which must pass because otherwise there is
  * no margin to search for. Sides 0 (common), 1 (single, A) and 2 (single, B) step up by 8 units
  * (0.0125 VDD) until a step fails, 80 passing steps giving 100%, then bisect five times between
  * the last pass and that failure. A pass moves low up and a failure moves high down in both phases.
  * With ordinary complement inverters the common case fails only in a window about 0.03 V wide
  * around their trip point, which a 0.05 VDD step jumped over, so the step is a quarter of that.
  let bisecting = high gt 0
  if side lt 0
    let probe = 0
  else
    if bisecting
      let probe = (low + high)/2
    else
      let probe = 8*step
    end
  end
  let on_a = side lt 2
  let on_b = side ne 1
  alterparam aside = $&on_a
  alterparam bside = $&on_b
  alterparam units = $&probe
  reset

  * The hold is static, so a 50 ps step limit is enough. It gave the same verdicts as 10 ps at
  * tt, ss and fs_hot, with MISS peaks near the limit within 1%, in half the time.
  tran 50p 5400p

  * pass test
  let end_time = time[length(time)-1]
  if end_time lt 5.399e-9
    echo "Error: the transient of side $&side at $&probe/640 VDD stopped at $&end_time s"
    quit 1
  end
  let miss_peak = -1
  meas tran miss_peak max v(miss) from=225p to=5225p
  if miss_peak lt 0
    echo "Error: measure miss_peak failed on side $&side at $&probe/640 VDD"
    quit 1
  end
  let pass = miss_peak lt 0.1*v(vdd)[0]
  echo "probe side $&side at $&probe/640 VDD: MISS peak $&miss_peak V, pass $&pass"
  set pass = "$&pass"
  destroy all

  * search state
  if side lt 0
    if $pass eq 0
      echo "Error: MISS rises above 0.1 VDD with no noise at all"
      quit 1
    end
    let side = 0
  else
    if $pass eq 1
      let low = probe
    else
      let high = probe
    end
    if bisecting
      let halvings = halvings + 1
    else
      let step = step + 1
    end
    let finished = (halvings ge 5) or (high eq 0 and step gt 80)
    if finished
      * One decimal, cut rather than rounded, so the figure never exceeds an amplitude that passed.
      let margin = floor(1000*low/640 + 1e-6)/10
      if side eq 0
        echo "common_margin_pct = $&margin"
      end
      if side eq 1
        echo "single_margin_pct = $&margin"
      end
      if side eq 2
        echo "single_b_margin_pct = $&margin"
      end
      let side = side + 1
      let low = 0
      let high = 0
      let step = 1
      let halvings = 0
    end
  end
end
.endc

.end
