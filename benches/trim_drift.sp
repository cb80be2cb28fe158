Sense amplifier trim drift between supply and temperature extremes

* The amplifier is calibrated at one extreme and read at the other with the same
* mismatch sample and the same code, so the row shows what a start-up calibration
* leaves when the die warms up or cools down afterwards.

* The tile is not a listed cell, because the configuration lists the row that holds it
.include $ROOT/build/xschem/sense_amp.spice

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
vth th_src 0 0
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
* Keep the tolerance and largest step of the trim testbench, under which its decisions are monotonic
option reltol=1e-4 method=gear
echo "cold 1.08 -40" > drift.txt
echo "hot 1.32 125" >> drift.txt
echo "calibrate phase sign magnitude split q" >> drift.txt

* Calibrate cold then hot; after each, read at the same extreme and at the other
let direction = 0
while direction < 2
  let phase = 0
  while phase < 3
    * Choose the extreme of this phase: 0 calibrates, 1 reads there, 2 reads at the other
    let hot = direction
    if phase = 0
      let sign = 0
      let magnitude = 0
    end
    if phase = 2
      let hot = 1 - direction
    end
    let supply = 1.08 + 0.24 * hot
    let celsius = -40 + 165 * hot
    option temp = $&celsius
    alter vdd dc = supply
    alter @vsae[pulse] = [ 0 $&supply 1.2n 50p 50p 3.8n 10n ]
    alter vth dc = supply
    if phase = 0
      alter vth dc = 0
    end
    alter vinp dc = supply
    alter vinn dc = supply
    alter vts dc = sign * supply
    alter vtm3 dc = floor(magnitude / 8) * supply
    alter vtm2 dc = (floor(magnitude / 4) - 2 * floor(magnitude / 8)) * supply
    alter vtm1 dc = (floor(magnitude / 2) - 2 * floor(magnitude / 4)) * supply
    alter vtm0 dc = (magnitude - 2 * floor(magnitude / 2)) * supply

    * Search as the controller does: TH low, zero split, sign first, then magnitude from the MSB
    if phase = 0
      let sign = 0
      let magnitude = 0
      let trial = 16
      while trial >= 1
        alter vts dc = sign * supply
        alter vtm3 dc = floor(magnitude / 8) * supply
        alter vtm2 dc = (floor(magnitude / 4) - 2 * floor(magnitude / 8)) * supply
        alter vtm1 dc = (floor(magnitude / 2) - 2 * floor(magnitude / 4)) * supply
        alter vtm0 dc = (magnitude - 2 * floor(magnitude / 2)) * supply
        tran 10p 5n 0 50p
        meas tran decision find v(q) at=4.9n
        echo "$&direction $&phase $&sign $&magnitude 0 $&decision" >> drift.txt
        let one = 0
        if decision > supply / 2
          let one = 1
        end
        if trial = 16
          let sign = one
          let magnitude = 8
        else
          if abs(one - sign) > 0.5
            let magnitude = magnitude - trial
          end
          if trial > 1
            let magnitude = magnitude + floor(trial / 2)
          end
        end
        destroy all
        let trial = floor(trial / 2)
      end
    else
      * Bisect the offset at the calibrated code, widening fourfold when every decision fell on one side
      let centre = 0
      let width = 0.04
      let count = 9
      let tries = 0
      while tries < 3
        let low = centre - width
        let high = centre + width
        let round = 0
        let zeros = 0
        let ones = 0
        while round < count
          let split = (low + high) / 2
          if split > 0
            alter vinp dc = supply
            alter vinn dc = supply - split
          else
            alter vinp dc = supply + split
            alter vinn dc = supply
          end
          tran 10p 5n 0 50p
          meas tran decision find v(q) at=4.9n
          echo "$&direction $&phase $&sign $&magnitude $&split $&decision" >> drift.txt
          if decision > supply / 2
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
          let tries = 3
        end
      end
    end
    let phase = phase + 1
  end
  let direction = direction + 1
end
rusage all
.endc
.end
