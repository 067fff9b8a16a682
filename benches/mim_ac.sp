* mim_ac: MIM array capacitances, plate to plate and each plate to VSS
*
* ============================================================
* mim_ac.sp  MIM arrays: top-bottom, bottom-VSS and top-VSS C
* ============================================================
*
* Each extracted MIM array sits in three copies, one for each
* drive case. In each case one terminal takes 1 V of AC and the
* other two are held at AC ground by 0 V sources, so the driven
* source's admittance Y is the sum of the two capacitances at
* that terminal:
*   case t  TOP driven   Yt = Ctb + Ct
*   case b  BOT driven   Yb = Ctb + Cb
*   case v  VSS driven   Yv = Ct  + Cb
* which solve to
*   Ctb = (Yt + Yb - Yv) / 2
*   Cb  = (Yb - Yt + Yv) / 2
*   Ct  = (Yt - Yb + Yv) / 2
* with C = Im(Y) / w. Ctb is printed in pF, Cb and Ct in fF.
*
* Frequencies: each array is read where it works. The series
* capacitors (mim_cs, mim_fine) at the tank's 915 MHz. The mirror
* decoupler filters the tail mirror's gate, where it sees the
* reference branch's noise at the 1 MHz offset of the phase-noise
* row and the tail node's ripple at twice the tank frequency; it
* is read at 1 MHz. The kit's MIM model as signoff simulates it is
* a pure capacitance, and the extraction holds capacitance only,
* so no figure here depends on the frequency.
*
* Hazard: Ctb carries the extraction's met4-over-met3 overlap
* across every unit's top plate (84 aF/um2, about 4.5% of the
* kit's 2 fF/um2), which the MIM's own top plate, on the TOP net
* between the two metals, shields in silicon. Ctb reads high by
* that much; Cb and Ct are not affected.
*
* Sources are named v<cell>_<driven terminal>_<terminal>.
* Port order: TOP BOT VSS

* mim_cs
vcs_top_top          cs_top_top         0 dc 0 ac 1
vcs_top_bot          cs_top_bot         0 dc 0
vcs_top_vss          cs_top_vss         0 dc 0
xcs_top              cs_top_top cs_top_bot cs_top_vss mim_cs
vcs_bot_top          cs_bot_top         0 dc 0
vcs_bot_bot          cs_bot_bot         0 dc 0 ac 1
vcs_bot_vss          cs_bot_vss         0 dc 0
xcs_bot              cs_bot_top cs_bot_bot cs_bot_vss mim_cs
vcs_vss_top          cs_vss_top         0 dc 0
vcs_vss_bot          cs_vss_bot         0 dc 0
vcs_vss_vss          cs_vss_vss         0 dc 0 ac 1
xcs_vss              cs_vss_top cs_vss_bot cs_vss_vss mim_cs

* mim_fine
vfine_top_top        fine_top_top       0 dc 0 ac 1
vfine_top_bot        fine_top_bot       0 dc 0
vfine_top_vss        fine_top_vss       0 dc 0
xfine_top            fine_top_top fine_top_bot fine_top_vss mim_fine
vfine_bot_top        fine_bot_top       0 dc 0
vfine_bot_bot        fine_bot_bot       0 dc 0 ac 1
vfine_bot_vss        fine_bot_vss       0 dc 0
xfine_bot            fine_bot_top fine_bot_bot fine_bot_vss mim_fine
vfine_vss_top        fine_vss_top       0 dc 0
vfine_vss_bot        fine_vss_bot       0 dc 0
vfine_vss_vss        fine_vss_vss       0 dc 0 ac 1
xfine_vss            fine_vss_top fine_vss_bot fine_vss_vss mim_fine

* mim_mirror
vmirror_top_top      mirror_top_top     0 dc 0 ac 1
vmirror_top_bot      mirror_top_bot     0 dc 0
vmirror_top_vss      mirror_top_vss     0 dc 0
xmirror_top          mirror_top_top mirror_top_bot mirror_top_vss mim_mirror
vmirror_bot_top      mirror_bot_top     0 dc 0
vmirror_bot_bot      mirror_bot_bot     0 dc 0 ac 1
vmirror_bot_vss      mirror_bot_vss     0 dc 0
xmirror_bot          mirror_bot_top mirror_bot_bot mirror_bot_vss mim_mirror
vmirror_vss_top      mirror_vss_top     0 dc 0
vmirror_vss_bot      mirror_vss_bot     0 dc 0
vmirror_vss_vss      mirror_vss_vss     0 dc 0 ac 1
xmirror_vss          mirror_vss_top mirror_vss_bot mirror_vss_vss mim_mirror
.control
* Series capacitors at the tank frequency
ac lin 1 915e6 915e6
let w = 2 * pi * frequency
let yt = -i(vcs_top_top)
let yb = -i(vcs_bot_bot)
let yv = -i(vcs_vss_vss)
let mim_cs_c_pf        = real(imag(yt + yb - yv) / 2 / w * 1e12)
let mim_cs_cbot_ff     = real(imag(yb - yt + yv) / 2 / w * 1e15)
let mim_cs_ctop_ff     = real(imag(yt - yb + yv) / 2 / w * 1e15)
print mim_cs_c_pf mim_cs_cbot_ff mim_cs_ctop_ff

let yt = -i(vfine_top_top)
let yb = -i(vfine_bot_bot)
let yv = -i(vfine_vss_vss)
let mim_fine_c_pf      = real(imag(yt + yb - yv) / 2 / w * 1e12)
let mim_fine_cbot_ff   = real(imag(yb - yt + yv) / 2 / w * 1e15)
let mim_fine_ctop_ff   = real(imag(yt - yb + yv) / 2 / w * 1e15)
print mim_fine_c_pf mim_fine_cbot_ff mim_fine_ctop_ff

* Mirror decoupler at the 1 MHz offset
ac lin 1 1e6 1e6
let w = 2 * pi * frequency
let yt = -i(vmirror_top_top)
let yb = -i(vmirror_bot_bot)
let yv = -i(vmirror_vss_vss)
let mim_mirror_c_pf    = real(imag(yt + yb - yv) / 2 / w * 1e12)
let mim_mirror_cbot_ff = real(imag(yb - yt + yv) / 2 / w * 1e15)
let mim_mirror_ctop_ff = real(imag(yt - yb + yv) / 2 / w * 1e15)
print mim_mirror_c_pf mim_mirror_cbot_ff mim_mirror_ctop_ff
.endc
.end
