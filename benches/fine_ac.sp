* fine_ac: fine bank differential C and G against code at 915 MHz
*
* ============================================================
* fine_ac.sp  Fine bank C and G at the 17 codes
* ============================================================
*
* The extracted fine_bank with its own supply and code sources,
* as benches/bank_ac.sp for the coarse bank. LP and LN sit at
* VDD/2 and are driven differentially with 1 V of AC. At each code
* the operating point is solved anew, then Y is taken from the
* differential-mode current, Y = (I(LP) - I(LN)) / 2 per volt, with
* I the current into the bank. Codes: 0 and 255, or with
* all_codes = 1 also the 15 row carries 16 .. 240. The coarse
* bench run as "tclsh benches/coarse.tcl fine_bank" runs this deck
* with all_codes = 1 on the whole extracted bank at every corner
* and holds its composition against the 17 codes (architecture 3.5
* item 6). The 17 codes took 32 to 40 s a corner at tt_room,
* ff_hot and ss_cold on a stand-in: the extracted coarse bank with
* each unit's varactors replaced by one fine pair and VG by VDD.
* Printed at each code K:
*   c_cK_pf    differential capacitance at LP and LN (pF)
*   g_cK_us    differential conductance at LP and LN (uS)
*   step_min_pf  least fall of C from one code to the next (pF):
*                positive when a higher code gives less capacitance
* and once, at code 0:
*   vp_v, vn_v   bank nodes P and N, held at VDD by their feeds (V)
*   ileak_c0_ua  VDD current, the bank's logic leakage (uA)
* Port order: VDD VSS LP LN F7 F6 F5 F4 F3 F2 F1 F0

.param all_codes = 0

vsup vdd 0 {vdd}
vsel sel 0 {all_codes}
rsel sel 0 1meg
vlp  lp  0 dc {vdd / 2} ac 0.5
vln  ln  0 dc {vdd / 2} ac 0.5 180
vf7  f7  0 0
vf6  f6  0 0
vf5  f5  0 0
vf4  f4  0 0
vf3  f3  0 0
vf2  f2  0 0
vf1  f1  0 0
vf0  f0  0 0
xdut vdd 0 lp ln f7 f6 f5 f4 f3 f2 f1 f0 fine_bank

* Bank nodes at VDD, where their resistor feeds hold them
.nodeset v(xdut.p)={vdd} v(xdut.n)={vdd}

.option klu

.control

* Bias and supply current at code 0, where the code sources start
op
set vs = "$&v(vdd)"
let vp_v = v(xdut.p)
let vn_v = v(xdut.n)
let ileak_c0_ua = -i(vsup) * 1e6
print vp_v vn_v ileak_c0_ua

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
    alter vf7 dc = b7 * $vs
    alter vf6 dc = b6 * $vs
    alter vf5 dc = b5 * $vs
    alter vf4 dc = b4 * $vs
    alter vf3 dc = b3 * $vs
    alter vf2 dc = b2 * $vs
    alter vf1 dc = b1 * $vs
    alter vf0 dc = b0 * $vs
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
