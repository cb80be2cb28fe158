Sense amplifier offset and trim range

* Every decision is a transient of its own from the reset state, and the run keeps its
* mismatch draw through every alter, so one run is one amplifier.

* The tile is not a listed cell, because the sign-off configuration lists the row that holds it
.include $ROOT/build/xschem/sense_amp.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.csparam vdd={vdd}

* Supplies
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}

* Precharge and equaliser, letting go at 0.3 ns
vpre pre_src 0 pulse(0 {vdd} 0.3n 50p 50p 10n 20n)
rpre pre_src pre_in 1k
xdrv_pre pre_n pre_in vddb 0 sg13g2_buf_2
xpre inp inn pre_n pre_n vdd precharge

* Bitline-like loads, 40 fF to ground and 10 fF to a split node on each input
* The split nodes are driven through 1 kOhm and sit still from 0.6 ns, so each input floats
* on 50 fF to AC ground when SAE fires and the kickback meets a bitline's load.
cinp inp 0 40f
cinn inn 0 40f
ccp inp split_p 10f
ccn inn split_n 10f

* Split steps, 200 ps edges from 0.4 ns, the low side stepped down
vsplitp split_p_src 0 pulse({vdd} {vdd} 0.4n 200p 200p 10n 20n)
vsplitn split_n_src 0 pulse({vdd} {vdd} 0.4n 200p 200p 10n 20n)
rsplitp split_p_src split_p 1k
rsplitn split_n_src split_n 1k

* SAE through a buffer, rising at 0.9 ns
vsae sae_src 0 pulse(0 {vdd} 0.9n 50p 50p 10n 20n)
rsae sae_src sae_in 1k
xdrv_sae sae sae_in vddb 0 sg13g2_buf_4
csae sae 0 10f

* Trim and half-step bits, static through each decision, through 1 kOhm and 5 fF of wire
vth th_src 0 0
vts ts_src 0 0
vtm3 tm3_src 0 0
vtm2 tm2_src 0 0
vtm1 tm1_src 0 0
vtm0 tm0_src 0 0
rth th_src th 1k
rts ts_src ts 1k
rtm3 tm3_src tm3 1k
rtm2 tm2_src tm2 1k
rtm1 tm1_src tm1 1k
rtm0 tm0_src tm0 1k
cth th 0 5f
cts ts 0 5f
ctm3 tm3 0 5f
ctm2 tm2 0 5f
ctm1 tm1 0 5f
ctm0 tm0 0 5f

* Amplifier, with a flip-flop input and 20 fF on Q
xamp inp inn sae th ts tm3 tm2 tm1 tm0 q vdd 0 sense_amp
xload q 0 load_q load_qn vdd 0 dff
cq q 0 20f

.control
* A reltol of 1e-3 halves the run and moved the offsets of two samples by 0.16 mV at most
option reltol=1e-3 method=gear
save v(inp) v(inn) v(sae) v(q)
let half = vdd / 2
let low_rail = 0.1 * vdd
let high_rail = 0.9 * vdd
let resolution = 0.25e-3
let undecided = 0
let unbracketed = 0
let decisions = 0

* Split per volt of step, measured on each code's first decision away from zero split
let gain = 0.16

* Codes 0, +15 and -15 with TH low, each bracketed around a centre in volts of split
let codes = vector(3)
let codes[0] = 0
let codes[1] = 15
let codes[2] = -15
let offsets = vector(3)
let index = 0
while index < 3
  let code = codes[index]
  let magnitude = abs(code)
  alter vts dc = (code gt 0) * vdd
  alter vtm3 dc = floor(magnitude / 8) * vdd
  alter vtm2 dc = (floor(magnitude / 4) - 2 * floor(magnitude / 8)) * vdd
  alter vtm1 dc = (floor(magnitude / 2) - 2 * floor(magnitude / 4)) * vdd
  alter vtm0 dc = (magnitude - 2 * floor(magnitude / 2)) * vdd

  * Bracket code 0 within 30 mV, code +15 from 15 to 105 mV above it, and code -15
  * within 6 mV of the mirror of +15 through code 0
  let centre = 0
  let width = 0.03
  if index = 1
    let centre = offsets[0] + 0.06
    let width = 0.045
  end
  if index = 2
    let centre = 2 * offsets[0] - offsets[1]
    let width = 0.006
  end

  * Bisect on the step, stop on the measured split, and widen the bracket threefold
  * when every decision fell on one side
  let tries = 0
  let bracketed = 0
  while tries < 3
    let low = (centre - width) / gain
    let high = (centre + width) / gain
    let low_split = centre - width
    let high_split = centre + width
    let zeros = 0
    let ones = 0
    let round = 0
    while round < 16
      let step = (low + high) / 2
      let level_p = vdd + step * (step lt 0)
      let level_n = vdd - step * (step gt 0)
      alter @vsplitp[pulse] = [ $&vdd $&level_p 0.4n 200p 200p 10n 20n ]
      alter @vsplitn[pulse] = [ $&vdd $&level_n 0.4n 200p 200p 10n 20n ]
      tran 10p 5n 0 50p
      let vinp = -10
      let vinn = -10
      let decision = -10
      meas tran vinp find v(inp) when v(sae)=half rise=1
      meas tran vinn find v(inn) when v(sae)=half rise=1
      meas tran decision find v(q) at=4.9n
      if (vinp < -1) | (vinn < -1) | (decision < -1)
        echo "error: a measure failed at code $&code, step $&step"
        quit 1
      end
      let split = vinp - vinn
      let decisions = decisions + 1
      if (decision > low_rail) & (decision < high_rail)
        let undecided = undecided + 1
      end
      echo "decision $&code $&step $&split $&decision"
      if decision > half
        let high = step
        let high_split = split
        let ones = ones + 1
      else
        let low = step
        let low_split = split
        let zeros = zeros + 1
      end
      if abs(step) > 0.05
        let gain = split / step
      end
      destroy all
      let round = round + 1
      if (zeros * ones > 0) & (abs(high_split - low_split) < resolution)
        let round = 16
      end
    end
    let tries = tries + 1
    if zeros * ones = 0
      let centre = (low_split + high_split) / 2
      let width = 3 * width
    else
      let bracketed = 1
      let tries = 3
    end
  end
  if bracketed = 0
    let unbracketed = unbracketed + 1
  end
  let offsets[index] = (low_split + high_split) / 2
  let index = index + 1
end

* Figures in mV, left out where a bracket never closed so that its row fails
let offset_mv = offsets[0] * 1000
let offset_plus_mv = offsets[1] * 1000
let offset_minus_mv = offsets[2] * 1000
let step_mv = (offset_plus_mv - offset_minus_mv) / 30
if unbracketed = 0
  echo "offset_mv = $&offset_mv"
  echo "offset_plus_mv = $&offset_plus_mv"
  echo "offset_minus_mv = $&offset_minus_mv"
  echo "step_mv = $&step_mv"
end
echo "unbracketed = $&unbracketed"
echo "undecided = $&undecided"
echo "decisions = $&decisions"
rusage all
.endc
.end
