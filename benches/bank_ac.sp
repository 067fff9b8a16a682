* bank_ac: coarse bank differential C and G against code at 915 MHz
*
* ============================================================
* bank_ac.sp  Coarse bank C and G at the 17 codes
* ============================================================
*
* The extracted coarse_bank with its own supply and code sources.
* LP and LN sit at VDD/2 and are driven differentially with 1 V of
* AC. At each code the operating point is solved anew, then Y is
* taken from the differential-mode current, Y = (I(LP) - I(LN)) / 2
* per volt, with I the current into the bank (architecture 3.5
* item 3). Codes: 0 and 255, or with all_codes = 1 also the 15 row
* carries 16 .. 240. The coarse bench (benches/coarse.tcl) runs
* this deck with all_codes = 1 on the whole extracted bank at every
* nominal corner and holds its composition against the 17 codes.
* Each code's operating point takes 24 to 52 Newton iterations of
* about 0.12 s at tt_room, and the 17 codes about 2 minutes a
* corner. Printed at each code K:
*   c_cK_pf    differential capacitance at LP and LN (pF)
*   g_cK_us    differential conductance at LP and LN (uS)
*   step_min_pf  least fall of C from one code to the next (pF):
*                positive when a higher code gives less capacitance
* and once, at code 0:
*   vg_v         gate bias VG (V)
*   vp_v, vn_v   bank nodes P and N, held at VG by their feeds (V)
*   ileak_c0_ua  VDD current, the bank's logic leakage (uA)
* Port order: VDD VSS LP LN C7 C6 C5 C4 C3 C2 C1 C0

.param all_codes = 0

vsup vdd 0 {vdd}
vsel sel 0 {all_codes}
rsel sel 0 1meg
vlp  lp  0 dc {vdd / 2} ac 0.5
vln  ln  0 dc {vdd / 2} ac 0.5 180
vc7  c7  0 0
vc6  c6  0 0
vc5  c5  0 0
vc4  c4  0 0
vc3  c3  0 0
vc2  c2  0 0
vc1  c1  0 0
vc0  c0  0 0
xdut vdd 0 lp ln c7 c6 c5 c4 c3 c2 c1 c0 coarse_bank

* Start every unit's control node low and the bank nodes and VG at
* the 0.75 V gate bias (layout/sizes.tcl var_bias): from an all-zero
* guess the first Newton steps throw control or bank nodes far out,
* the varactor model's log(cosh()) charge overflows, and signoff
* voids the run on that ngspice error (seen at ff_hot without the
* bank nodes' guess). Each operating point then settles the off
* units' controls high in about 30 iterations.
.nodeset v(xdut.p)=0.75 v(xdut.n)=0.75 v(xdut.vg)=0.75
.nodeset v(xdut.xu0_0_ctrl)=0 v(xdut.xu0_1_ctrl)=0 v(xdut.xu0_2_ctrl)=0 v(xdut.xu0_3_ctrl)=0 v(xdut.xu0_4_ctrl)=0 v(xdut.xu0_5_ctrl)=0 v(xdut.xu0_6_ctrl)=0 v(xdut.xu0_7_ctrl)=0
+ v(xdut.xu0_8_ctrl)=0 v(xdut.xu0_9_ctrl)=0 v(xdut.xu0_10_ctrl)=0 v(xdut.xu0_11_ctrl)=0 v(xdut.xu0_12_ctrl)=0 v(xdut.xu0_13_ctrl)=0 v(xdut.xu0_14_ctrl)=0 v(xdut.xu0_15_ctrl)=0
.nodeset v(xdut.xu1_0_ctrl)=0 v(xdut.xu1_1_ctrl)=0 v(xdut.xu1_2_ctrl)=0 v(xdut.xu1_3_ctrl)=0 v(xdut.xu1_4_ctrl)=0 v(xdut.xu1_5_ctrl)=0 v(xdut.xu1_6_ctrl)=0 v(xdut.xu1_7_ctrl)=0
+ v(xdut.xu1_8_ctrl)=0 v(xdut.xu1_9_ctrl)=0 v(xdut.xu1_10_ctrl)=0 v(xdut.xu1_11_ctrl)=0 v(xdut.xu1_12_ctrl)=0 v(xdut.xu1_13_ctrl)=0 v(xdut.xu1_14_ctrl)=0 v(xdut.xu1_15_ctrl)=0
.nodeset v(xdut.xu2_0_ctrl)=0 v(xdut.xu2_1_ctrl)=0 v(xdut.xu2_2_ctrl)=0 v(xdut.xu2_3_ctrl)=0 v(xdut.xu2_4_ctrl)=0 v(xdut.xu2_5_ctrl)=0 v(xdut.xu2_6_ctrl)=0 v(xdut.xu2_7_ctrl)=0
+ v(xdut.xu2_8_ctrl)=0 v(xdut.xu2_9_ctrl)=0 v(xdut.xu2_10_ctrl)=0 v(xdut.xu2_11_ctrl)=0 v(xdut.xu2_12_ctrl)=0 v(xdut.xu2_13_ctrl)=0 v(xdut.xu2_14_ctrl)=0 v(xdut.xu2_15_ctrl)=0
.nodeset v(xdut.xu3_0_ctrl)=0 v(xdut.xu3_1_ctrl)=0 v(xdut.xu3_2_ctrl)=0 v(xdut.xu3_3_ctrl)=0 v(xdut.xu3_4_ctrl)=0 v(xdut.xu3_5_ctrl)=0 v(xdut.xu3_6_ctrl)=0 v(xdut.xu3_7_ctrl)=0
+ v(xdut.xu3_8_ctrl)=0 v(xdut.xu3_9_ctrl)=0 v(xdut.xu3_10_ctrl)=0 v(xdut.xu3_11_ctrl)=0 v(xdut.xu3_12_ctrl)=0 v(xdut.xu3_13_ctrl)=0 v(xdut.xu3_14_ctrl)=0 v(xdut.xu3_15_ctrl)=0
.nodeset v(xdut.xu4_0_ctrl)=0 v(xdut.xu4_1_ctrl)=0 v(xdut.xu4_2_ctrl)=0 v(xdut.xu4_3_ctrl)=0 v(xdut.xu4_4_ctrl)=0 v(xdut.xu4_5_ctrl)=0 v(xdut.xu4_6_ctrl)=0 v(xdut.xu4_7_ctrl)=0
+ v(xdut.xu4_8_ctrl)=0 v(xdut.xu4_9_ctrl)=0 v(xdut.xu4_10_ctrl)=0 v(xdut.xu4_11_ctrl)=0 v(xdut.xu4_12_ctrl)=0 v(xdut.xu4_13_ctrl)=0 v(xdut.xu4_14_ctrl)=0 v(xdut.xu4_15_ctrl)=0
.nodeset v(xdut.xu5_0_ctrl)=0 v(xdut.xu5_1_ctrl)=0 v(xdut.xu5_2_ctrl)=0 v(xdut.xu5_3_ctrl)=0 v(xdut.xu5_4_ctrl)=0 v(xdut.xu5_5_ctrl)=0 v(xdut.xu5_6_ctrl)=0 v(xdut.xu5_7_ctrl)=0
+ v(xdut.xu5_8_ctrl)=0 v(xdut.xu5_9_ctrl)=0 v(xdut.xu5_10_ctrl)=0 v(xdut.xu5_11_ctrl)=0 v(xdut.xu5_12_ctrl)=0 v(xdut.xu5_13_ctrl)=0 v(xdut.xu5_14_ctrl)=0 v(xdut.xu5_15_ctrl)=0
.nodeset v(xdut.xu6_0_ctrl)=0 v(xdut.xu6_1_ctrl)=0 v(xdut.xu6_2_ctrl)=0 v(xdut.xu6_3_ctrl)=0 v(xdut.xu6_4_ctrl)=0 v(xdut.xu6_5_ctrl)=0 v(xdut.xu6_6_ctrl)=0 v(xdut.xu6_7_ctrl)=0
+ v(xdut.xu6_8_ctrl)=0 v(xdut.xu6_9_ctrl)=0 v(xdut.xu6_10_ctrl)=0 v(xdut.xu6_11_ctrl)=0 v(xdut.xu6_12_ctrl)=0 v(xdut.xu6_13_ctrl)=0 v(xdut.xu6_14_ctrl)=0 v(xdut.xu6_15_ctrl)=0
.nodeset v(xdut.xu7_0_ctrl)=0 v(xdut.xu7_1_ctrl)=0 v(xdut.xu7_2_ctrl)=0 v(xdut.xu7_3_ctrl)=0 v(xdut.xu7_4_ctrl)=0 v(xdut.xu7_5_ctrl)=0 v(xdut.xu7_6_ctrl)=0 v(xdut.xu7_7_ctrl)=0
+ v(xdut.xu7_8_ctrl)=0 v(xdut.xu7_9_ctrl)=0 v(xdut.xu7_10_ctrl)=0 v(xdut.xu7_11_ctrl)=0 v(xdut.xu7_12_ctrl)=0 v(xdut.xu7_13_ctrl)=0 v(xdut.xu7_14_ctrl)=0 v(xdut.xu7_15_ctrl)=0
.nodeset v(xdut.xu8_0_ctrl)=0 v(xdut.xu8_1_ctrl)=0 v(xdut.xu8_2_ctrl)=0 v(xdut.xu8_3_ctrl)=0 v(xdut.xu8_4_ctrl)=0 v(xdut.xu8_5_ctrl)=0 v(xdut.xu8_6_ctrl)=0 v(xdut.xu8_7_ctrl)=0
+ v(xdut.xu8_8_ctrl)=0 v(xdut.xu8_9_ctrl)=0 v(xdut.xu8_10_ctrl)=0 v(xdut.xu8_11_ctrl)=0 v(xdut.xu8_12_ctrl)=0 v(xdut.xu8_13_ctrl)=0 v(xdut.xu8_14_ctrl)=0 v(xdut.xu8_15_ctrl)=0
.nodeset v(xdut.xu9_0_ctrl)=0 v(xdut.xu9_1_ctrl)=0 v(xdut.xu9_2_ctrl)=0 v(xdut.xu9_3_ctrl)=0 v(xdut.xu9_4_ctrl)=0 v(xdut.xu9_5_ctrl)=0 v(xdut.xu9_6_ctrl)=0 v(xdut.xu9_7_ctrl)=0
+ v(xdut.xu9_8_ctrl)=0 v(xdut.xu9_9_ctrl)=0 v(xdut.xu9_10_ctrl)=0 v(xdut.xu9_11_ctrl)=0 v(xdut.xu9_12_ctrl)=0 v(xdut.xu9_13_ctrl)=0 v(xdut.xu9_14_ctrl)=0 v(xdut.xu9_15_ctrl)=0
.nodeset v(xdut.xu10_0_ctrl)=0 v(xdut.xu10_1_ctrl)=0 v(xdut.xu10_2_ctrl)=0 v(xdut.xu10_3_ctrl)=0 v(xdut.xu10_4_ctrl)=0 v(xdut.xu10_5_ctrl)=0 v(xdut.xu10_6_ctrl)=0 v(xdut.xu10_7_ctrl)=0
+ v(xdut.xu10_8_ctrl)=0 v(xdut.xu10_9_ctrl)=0 v(xdut.xu10_10_ctrl)=0 v(xdut.xu10_11_ctrl)=0 v(xdut.xu10_12_ctrl)=0 v(xdut.xu10_13_ctrl)=0 v(xdut.xu10_14_ctrl)=0 v(xdut.xu10_15_ctrl)=0
.nodeset v(xdut.xu11_0_ctrl)=0 v(xdut.xu11_1_ctrl)=0 v(xdut.xu11_2_ctrl)=0 v(xdut.xu11_3_ctrl)=0 v(xdut.xu11_4_ctrl)=0 v(xdut.xu11_5_ctrl)=0 v(xdut.xu11_6_ctrl)=0 v(xdut.xu11_7_ctrl)=0
+ v(xdut.xu11_8_ctrl)=0 v(xdut.xu11_9_ctrl)=0 v(xdut.xu11_10_ctrl)=0 v(xdut.xu11_11_ctrl)=0 v(xdut.xu11_12_ctrl)=0 v(xdut.xu11_13_ctrl)=0 v(xdut.xu11_14_ctrl)=0 v(xdut.xu11_15_ctrl)=0
.nodeset v(xdut.xu12_0_ctrl)=0 v(xdut.xu12_1_ctrl)=0 v(xdut.xu12_2_ctrl)=0 v(xdut.xu12_3_ctrl)=0 v(xdut.xu12_4_ctrl)=0 v(xdut.xu12_5_ctrl)=0 v(xdut.xu12_6_ctrl)=0 v(xdut.xu12_7_ctrl)=0
+ v(xdut.xu12_8_ctrl)=0 v(xdut.xu12_9_ctrl)=0 v(xdut.xu12_10_ctrl)=0 v(xdut.xu12_11_ctrl)=0 v(xdut.xu12_12_ctrl)=0 v(xdut.xu12_13_ctrl)=0 v(xdut.xu12_14_ctrl)=0 v(xdut.xu12_15_ctrl)=0
.nodeset v(xdut.xu13_0_ctrl)=0 v(xdut.xu13_1_ctrl)=0 v(xdut.xu13_2_ctrl)=0 v(xdut.xu13_3_ctrl)=0 v(xdut.xu13_4_ctrl)=0 v(xdut.xu13_5_ctrl)=0 v(xdut.xu13_6_ctrl)=0 v(xdut.xu13_7_ctrl)=0
+ v(xdut.xu13_8_ctrl)=0 v(xdut.xu13_9_ctrl)=0 v(xdut.xu13_10_ctrl)=0 v(xdut.xu13_11_ctrl)=0 v(xdut.xu13_12_ctrl)=0 v(xdut.xu13_13_ctrl)=0 v(xdut.xu13_14_ctrl)=0 v(xdut.xu13_15_ctrl)=0
.nodeset v(xdut.xu14_0_ctrl)=0 v(xdut.xu14_1_ctrl)=0 v(xdut.xu14_2_ctrl)=0 v(xdut.xu14_3_ctrl)=0 v(xdut.xu14_4_ctrl)=0 v(xdut.xu14_5_ctrl)=0 v(xdut.xu14_6_ctrl)=0 v(xdut.xu14_7_ctrl)=0
+ v(xdut.xu14_8_ctrl)=0 v(xdut.xu14_9_ctrl)=0 v(xdut.xu14_10_ctrl)=0 v(xdut.xu14_11_ctrl)=0 v(xdut.xu14_12_ctrl)=0 v(xdut.xu14_13_ctrl)=0 v(xdut.xu14_14_ctrl)=0 v(xdut.xu14_15_ctrl)=0
.nodeset v(xdut.xu15_0_ctrl)=0 v(xdut.xu15_1_ctrl)=0 v(xdut.xu15_2_ctrl)=0 v(xdut.xu15_3_ctrl)=0 v(xdut.xu15_4_ctrl)=0 v(xdut.xu15_5_ctrl)=0 v(xdut.xu15_6_ctrl)=0 v(xdut.xu15_7_ctrl)=0
+ v(xdut.xu15_8_ctrl)=0 v(xdut.xu15_9_ctrl)=0 v(xdut.xu15_10_ctrl)=0 v(xdut.xu15_11_ctrl)=0 v(xdut.xu15_12_ctrl)=0 v(xdut.xu15_13_ctrl)=0 v(xdut.xu15_14_ctrl)=0

* Skip gmin stepping: at ff_hot its steps took the varactor model's
* cosh out of range at codes 128 and 192, an ngspice error that
* voids the run; source stepping converges there without one
.option klu gminsteps=0

.control

* Bias and supply current at code 0, where the code sources start
op
set vs = "$&v(vdd)"
let vg_v = v(xdut.vg)
let vp_v = v(xdut.p)
let vn_v = v(xdut.n)
let ileak_c0_ua = -i(vsup) * 1e6
print vg_v vp_v vn_v ileak_c0_ua

* Results live in control variables: each analysis makes a new plot
set cprev = 1e3
set dmin  = 1e3
if v(sel) > 0.5
    set codes = ( 0 16 32 48 64 80 96 112 128 144 160 176 192 208 224 240 255 )
else
    set codes = ( 0 255 )
end
destroy all
foreach code $codes
    let k = $code
    let b7 = floor(k / 128)
    let b6 = floor(k / 64) - 2 * floor(k / 128)
    let b5 = floor(k / 32) - 2 * floor(k / 64)
    let b4 = floor(k / 16) - 2 * floor(k / 32)
    let b3 = floor(k / 8) - 2 * floor(k / 16)
    let b2 = floor(k / 4) - 2 * floor(k / 8)
    let b1 = floor(k / 2) - 2 * floor(k / 4)
    let b0 = k - 2 * floor(k / 2)
    alter vc7 dc = b7 * $vs
    alter vc6 dc = b6 * $vs
    alter vc5 dc = b5 * $vs
    alter vc4 dc = b4 * $vs
    alter vc3 dc = b3 * $vs
    alter vc2 dc = b2 * $vs
    alter vc1 dc = b1 * $vs
    alter vc0 dc = b0 * $vs
    ac lin 1 915e6 915e6
    let w = 2 * pi * frequency
    let y = (-i(vlp) + i(vln)) / 2
    let c = real(imag(y) / w * 1e12)
    let g = real(real(y) * 1e6)
    echo c_c{$code}_pf = $&c
    echo g_c{$code}_us = $&g
    let d = $cprev - c
    if d < $dmin
        set dmin = "$&d"
    end
    set cprev = "$&c"
    destroy all
end
echo step_min_pf = $dmin
.endc
.end
