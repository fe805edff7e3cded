if_loop: stability of the if_biquad's regulation loops (Tian's probe), differential and common mode
* Includes
.include circuit/if_biquad.sp

* Options
.options reltol=1e-4

* Parameters
* probe: vl = voltage injection, il = current injection; phn = 180 for the differential loop
* (p and n lines in antiphase), 0 for the common-mode loop
.param vl=1 il=0 phn=180

* Sources
Vdd vdd 0 {vdd}
* bias: 5 uA into ib, as if_chain's pmos mirror gives it
Iib vdd ib 5u
* input ac-grounded through the coupling: the load's outputs at their dc level
Vcm inp 0 0.61
Vcmn inn 0 0.61
* Tian's probe in both lines where they enter m2's gates: a side = g2p/g2n (forward, into the
* gates), b side = ap/an (return, from node a)
Vlp g2p ap dc 0 ac {vl}
Vln g2n an dc 0 ac {vl} {phn}
Ilp 0 ap dc 0 ac {il}
Iln 0 an dc 0 ac {il} {phn}

* DUT: the cell's core with m2's gates on pins (if_biquad ties them to ap/an)
Xd inp inn outp outn ib ap an g2p g2n vdd 0 if_biquad_core
* stand-in of the polyphase filter: 1.3 pF cap_cmim to vss a node, 100 kohm rppd across the pair
XCLp outp 0 cap_cmim w=29.4u l=29.4u
XCLn outn 0 cap_cmim w=29.4u l=29.4u
XRL outp outn 0 rppd w=0.5u l=192u

* Probes
.save v(g2p) v(g2n) v(ap) v(an) i(vlp) i(vln) v(outp) v(outn)

.control
* Method as bench/loop.sp: Tv = -v_b/v_a from the voltage run; Ti = -(i_a - i_inj)/i_a from the
* current run (1 A into each line, i_inj = 2 A summed); T = (Tv Ti - 1)/(Tv + Ti + 2).
* Differential: p minus n of each quantity; common mode: p plus n. The phase margin of a loop is
* the least of 180 - |phase| over its unity crossings (phase continuous from its dc value), 180
* where |T| never reaches 1.
unset units
op
let vout = v(outp)
let va = v(ap)
echo "out_dc_v = $&vout"
echo "a_dc_v = $&va"
set pmmin = 180
foreach mode 180 0
  alterparam phn=$mode
  alterparam vl=1
  alterparam il=0
  reset
  ac dec 50 1e3 1e10
  set pvr = $curplot
  alterparam vl=0
  alterparam il=1
  reset
  ac dec 50 1e3 1e10
  set pir = $curplot
  if $mode = 180
    let tv = -({$pvr}.v(ap) - {$pvr}.v(an))/({$pvr}.v(g2p) - {$pvr}.v(g2n))
    let ia = -({$pir}.i(vlp) - {$pir}.i(vln))
    set lname = differential
  else
    let tv = -({$pvr}.v(ap) + {$pvr}.v(an))/({$pvr}.v(g2p) + {$pvr}.v(g2n))
    let ia = -({$pir}.i(vlp) + {$pir}.i(vln))
    set lname = common-mode
  end
  let ti = -(ia - 2)/ia
  let t = (tv*ti - 1)/(tv + ti + 2)
  let mg = mag(t)
  let phd = 180/pi*cph(t)
  let t0 = real(t[0])
  let ph0 = phd[0]
  let phd = phd - 360*floor((ph0 + 180)/360)
  let g0db = db(mg[0])
  echo * $lname loop: gain at 1 kHz $&g0db dB, phase $&ph0 deg
  let np = length(mg)
  let pm = 180
  let ncross = 0
  let k = 1
  while k < np
    let ga = mg[k-1] - 1
    let gb = mg[k] - 1
    if ga*gb < 0
      let fr = ga/(ga - gb)
      let phx = phd[k-1] + fr*(phd[k] - phd[k-1])
      let pmx = 180 - abs(phx)
      if pmx < pm
        let pm = pmx
      end
      let ncross = ncross + 1
      let fx = frequency[k-1]
      echo * $lname loop: unity crossing near $&fx Hz, margin $&pmx deg
    end
    let k = k + 1
  end
  if t0 < 0
    echo * $lname loop: positive feedback at dc: phase margin taken as 0
    let pm = 0
  end
  if ncross = 0
    echo * $lname loop: never reaches unity gain: phase margin printed as 180
  end
  if $mode = 180
    echo "pm_diff_deg = $&pm"
    echo "loop_gain_diff_db = $&g0db"
  else
    echo "pm_cm_deg = $&pm"
    echo "loop_gain_cm_db = $&g0db"
  end
  if pm < $pmmin
    set pmmin = "$&pm"
  end
end
echo * the least of the two loops:
echo "phase_margin_deg = $pmmin"
.endc
.end
