if_loop: stability of the if_biquad's regulation loops (Tian's probe), differential and common mode, and of its input's common-mode servo
* Includes
.include circuit/if_biquad.sp

* Options
.options reltol=1e-4

* Parameters
* probe: vl = voltage injection, il = current injection; phn = 180 for the differential loop
* (p and n lines in antiphase), 0 for the common-mode loop
.param vl=1 il=0 phn=180
* servo probe (common mode only) and a dc current out of each gate that sets the servo working:
* ig > 0 pulls the gates down (the pull-ups answer), ig < 0 up (the pull-downs); 0: its dead band
.param svl=0 sil=0 ig=0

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
* the servo's probe in both lines where its pull devices meet the gates: a side = gp/gn (forward,
* into the sense pair and the bias resistors), b side = pgp/pgn (return, from the pull devices)
Vsp gp pgp dc 0 ac {svl}
Vsn gn pgn dc 0 ac {svl}
Isp 0 pgp dc 0 ac {sil}
Isn 0 pgn dc 0 ac {sil}
Igp gp 0 dc {ig}
Ign gn 0 dc {ig}

* DUT: the cell's core with m2's gates on pins (if_biquad ties them to ap/an)
Xd inp inn outp outn ib ap an g2p g2n gp gn pgp pgn 0 vdd vdd 0 if_biquad_core
* stand-in of the polyphase filter: 1.3 pF cap_cmim to vss a node, 100 kohm rppd across the pair
XCLp outp 0 cap_cmim w=29.4u l=29.4u
XCLn outn 0 cap_cmim w=29.4u l=29.4u
XRL outp outn 0 rppd w=0.5u l=192u

* Probes
.save v(g2p) v(g2n) v(ap) v(an) i(vlp) i(vln) v(outp) v(outn) v(gp) v(gn) v(pgp) v(pgn) i(vsp) i(vsn)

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
* the servo's loop, common mode, in its dead band and with each pull working
alterparam vl=0
alterparam il=0
alterparam phn=0
set pmsv = 180
foreach igv 0 -0.5e-6 -2e-6 0.5e-6 2e-6
  alterparam ig=$igv
  alterparam svl=1
  alterparam sil=0
  reset
  op
  let vgcm = (v(gp) + v(gn))/2
  echo * servo at ig = $igv A: gates at $&vgcm V
  ac dec 50 1e3 1e10
  set pvr = $curplot
  alterparam svl=0
  alterparam sil=1
  reset
  ac dec 50 1e3 1e10
  set pir = $curplot
  let tv = -({$pvr}.v(pgp) + {$pvr}.v(pgn))/({$pvr}.v(gp) + {$pvr}.v(gn))
  let ia = -({$pir}.i(vsp) + {$pir}.i(vsn))
  let ti = -(ia - 2)/ia
  let t = (tv*ti - 1)/(tv + ti + 2)
  let mg = mag(t)
  let phd = 180/pi*cph(t)
  let t0 = real(t[0])
  let ph0 = phd[0]
  let phd = phd - 360*floor((ph0 + 180)/360)
  let g0db = db(mg[0])
  echo * servo loop: gain at 1 kHz $&g0db dB, phase $&ph0 deg
  let np = length(mg)
  let pm = 180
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
      let fx = frequency[k-1]
      echo * servo loop: unity crossing near $&fx Hz, margin $&pmx deg
    end
    let k = k + 1
  end
  if t0 < 0
    echo * servo loop: positive feedback at dc: phase margin taken as 0
    let pm = 0
  end
  if pm < $pmsv
    set pmsv = "$&pm"
  end
end
alterparam ig=0
alterparam svl=0
alterparam sil=0
echo "pm_servo_deg = $pmsv"
if $pmsv < $pmmin
  set pmmin = $pmsv
end
echo * the least of the three loops:
echo "phase_margin_deg = $pmmin"
.endc
.end
