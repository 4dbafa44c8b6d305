* bias_start: kw_bias start-up after a supply ramp from 0 V over {ramp_us} us (uic)
*
* kw_bias drives receiver-like loads (two unit mirror gates a net, one of them with its drain
* through a 0 V meter, so each net's current is read as the blocks see it). The final value is
* the LIVE operating point at the same corner: an .op at the final supply, checked to be live
* (each 10 uA net above 5 uA, the 2.5 uA DCO net above 1 uA), not the ramp's own end value. t_start_us is the time from
* the ramp's end until every net's current stays within 5 % of its live value (0 when already
* inside at the ramp's end). If any ramped current ends more than 5 % from its live value (a
* dead or half-started reference), no figure is printed and the row fails. A DC sweep of the
* supply from 0 V (an infinitely slow ramp, no capacitive kick) must end on the live point too.

* DC value (the .op) is the final supply; the transient (uic) follows the PWL from 0 V
vsup vdd 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
* ramp length, read back in .control
vrmp rmp 0 {ramp_us}

xdut vdd 0 bm bi bd bc kw_bias

.subckt kw_bias_load vdd vss bn i
xl1 i  bn vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xl2 vdd bn vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends kw_bias_load
vmm vdd im dc 0
vmi vdd ii dc 0
vmd vdd id dc 0
vmc vdd ic dc 0
xlm vdd 0 bm im kw_bias_load
xli vdd 0 bi ii kw_bias_load
xld vdd 0 bd id kw_bias_load
xlc vdd 0 bc ic kw_bias_load

.control
op
let tr = v(rmp) * 1e-6
let lm = i(vmm)
let li = i(vmi)
let ld = i(vmd)
let lc = i(vmc)
* keep them across plots as variables
set lmv = $&lm
set liv = $&li
set ldv = $&ld
set lcv = $&lc
set trv = $&tr
echo bias_start: live currents mix $&lm if $&li det $&ld dco $&lc A, ramp $&tr s
if (lm < 5e-6) | (li < 5e-6) | (ld < 5e-6) | (lc < 1e-6)
  echo bias_start: the operating point is not live, no figure
  quit 1
end
* quasi-static supply ramp (DC sweep from 0 V, each point continued from the last): an
* infinitely slow ramp with no capacitive kick must also end on the live point
let tstop = tr + 20e-6
set tstopv = $&tstop
let vf = v(vdd)
set vfv = $&vf
dc vsup 0 $vfv 0.01
let nd = length(v(vdd))
let qm = abs(i(vmm) / $lmv - 1)
let qi = abs(i(vmi) / $liv - 1)
let qd = abs(i(vmd) / $ldv - 1)
let qc = abs(i(vmc) / $lcv - 1)
let qmax = qm[nd-1]
if qi[nd-1] > qmax
  let qmax = qi[nd-1]
end
if qd[nd-1] > qmax
  let qmax = qd[nd-1]
end
if qc[nd-1] > qmax
  let qmax = qc[nd-1]
end
echo bias_start: quasi-static ramp ends $&qmax from the live point
if qmax > 0.05
  echo bias_start: a quasi-static supply ramp leaves the reference off its live point, no figure
  quit 1
end
save vmm#branch vmi#branch vmd#branch vmc#branch
tran 10n $tstopv 0 20n uic
let n = length(time)
let em = abs(i(vmm) / $lmv - 1)
let ei = abs(i(vmi) / $liv - 1)
let ed = abs(i(vmd) / $ldv - 1)
let ec = abs(i(vmc) / $lcv - 1)
let eend = em[n-1]
if ei[n-1] > eend
  let eend = ei[n-1]
end
if ed[n-1] > eend
  let eend = ed[n-1]
end
if ec[n-1] > eend
  let eend = ec[n-1]
end
echo bias_start: largest error at the end $&eend (relative to the live point)
if eend > 0.05
  echo bias_start: the ramped currents end more than 5 percent from the live point, no figure
  quit 1
end
* last instant any net is outside the 5 % band
let outm = time * (em gt 0.05)
let outi = time * (ei gt 0.05)
let outd = time * (ed gt 0.05)
let outc = time * (ec gt 0.05)
let tlast = vecmax(outm)
if vecmax(outi) > tlast
  let tlast = vecmax(outi)
end
if vecmax(outd) > tlast
  let tlast = vecmax(outd)
end
if vecmax(outc) > tlast
  let tlast = vecmax(outc)
end
let ts = (tlast - $trv) * 1e6
if ts < 0
  let ts = 0
end
echo "t_start_us = $&ts"
.endc
.end
