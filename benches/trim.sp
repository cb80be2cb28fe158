Sense amplifier trim transfer

* Every decision is a transient of its own from the reset state, so none carries
* charge from the one before.

* The tile is not a listed cell, because the configuration lists the row that holds it
.include $ROOT/build/xschem/sense_amp.spice

.csparam vdd={vdd}

* Supply
vdd vdd 0 {vdd}

* SAE through an inverter pair, rising at 1.2 ns
vsae sae_src 0 pulse(0 {vdd} 1.2n 50p 50p 3.8n 10n)
rsae sae_src sae_in 200
xsaeb sae_in sae_b vdd 0 inv
xsae0 sae_b sae vdd 0 inv
xsae1 sae_b sae vdd 0 inv
csae sae 0 10f

* Inputs as bitlines: the low side is pulled below the supply through 2 kOhm into 45 fF
vinp inp_src 0 {vdd}
vinn inn_src 0 {vdd}
rinp inp_src inp 2k
rinn inn_src inn 2k
cinp inp 0 45f
cinn inn 0 45f

* Trim and half-step bits through inverter pairs, each with 5 fF of wire
vth th_src 0 {vdd}
vts ts_src 0 0
vtm3 tm3_src 0 0
vtm2 tm2_src 0 0
vtm1 tm1_src 0 0
vtm0 tm0_src 0 0
xtha th_src th_b vdd 0 inv
xthb th_b th vdd 0 inv
xtsa ts_src ts_b vdd 0 inv
xtsb ts_b ts vdd 0 inv
xtm3a tm3_src tm3_b vdd 0 inv
xtm3b tm3_b tm3 vdd 0 inv
xtm2a tm2_src tm2_b vdd 0 inv
xtm2b tm2_b tm2 vdd 0 inv
xtm1a tm1_src tm1_b vdd 0 inv
xtm1b tm1_b tm1 vdd 0 inv
xtm0a tm0_src tm0_b vdd 0 inv
xtm0b tm0_b tm0 vdd 0 inv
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
* The largest step of 50 ps keeps the decisions monotonic in the split at the hot corners
option reltol=1e-4 method=gear
let half = vdd / 2
echo "vdd $&vdd" > trim.txt
echo "sign magnitude split q" >> trim.txt

* Walk each sign outward from magnitude 0, predicting each offset from the last two
let sign = 1
while sign >= 0
  let magnitude = 0
  let last = 0
  let before = 0
  while magnitude <= 15
    alter vts dc = sign * vdd
    alter vtm3 dc = floor(magnitude / 8) * vdd
    alter vtm2 dc = (floor(magnitude / 4) - 2 * floor(magnitude / 8)) * vdd
    alter vtm1 dc = (floor(magnitude / 2) - 2 * floor(magnitude / 4)) * vdd
    alter vtm0 dc = (magnitude - 2 * floor(magnitude / 2)) * vdd

    * Bracket wide around zero at magnitude 0 and 1, narrow around the prediction after
    let centre = 2 * last - before
    let width = 0.004
    let count = 5
    if magnitude < 2
      let centre = last
      let width = 0.04
      let count = 9
    end

    * Bisect, and widen the bracket fourfold when every decision fell on one side
    let tries = 0
    while tries < 4
      let low = centre - width
      let high = centre + width
      let round = 0
      let zeros = 0
      let ones = 0
      while round < count
        let split = (low + high) / 2
        if split > 0
          alter vinp dc = vdd
          alter vinn dc = vdd - split
        else
          alter vinp dc = vdd + split
          alter vinn dc = vdd
        end
        tran 10p 5n 0 50p
        meas tran decision find v(q) at=4.9n
        echo "$&sign $&magnitude $&split $&decision" >> trim.txt
        if decision > half
          let high = split
          let ones = ones + 1
        else
          let low = split
          let zeros = zeros + 1
        end
        destroy all
        let round = round + 1
      end
      let tries = tries + 1
      if zeros * ones = 0
        let centre = (low + high) / 2
        let width = 4 * width
        let count = count + 2
      else
        let tries = 4
      end
    end
    let before = last
    let last = (low + high) / 2
    let magnitude = magnitude + 1
  end
  let sign = sign - 1
end
rusage all
.endc
.end
