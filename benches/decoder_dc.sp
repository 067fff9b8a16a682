* decoder_dc: 4-to-16 thermometer decoder, all 16 codes by operating point
*
* ============================================================
* decoder_dc.sp  Decoder outputs and leakage at every code
* ============================================================
*
* The extracted decoder with its own supply. Each of the 16
* codes on D[3:0] is set by alter and solved by one operating
* point. Output QN[j] is meant low when the code is above j and
* high otherwise (architecture 1.5). Printed:
*   decoder_wrong     outputs on the wrong side of VDD/2, over
*                     16 codes and 16 outputs
*   decoder_low_v     highest level of an output meant low
*   decoder_high_v    lowest level of an output meant high
*   decoder_ileak_na  largest VDD current over the 16 codes (nA)
*   decoder_n_low     outputs meant low, 120 by hand
*   decoder_n_high    outputs meant high, 136 by hand
* Port order: D3 D2 D1 D0 QN0 .. QN15 VDD VSS

vsup  vdd 0 {vdd}
vd3   d3  0 0
vd2   d2  0 0
vd1   d1  0 0
vd0   d0  0 0
xdec  d3 d2 d1 d0 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11 qn12 qn13 qn14 qn15
+     vdd 0 decoder

.control
op
set vs = "$&v(vdd)"
let half = v(vdd) / 2
set half = "$&half"
destroy all

* Results live in control variables: each op makes a new plot
set code  = 0
set wrong = 0
set nlow  = 0
set nhigh = 0
set lowv  = -1e3
set highv = 1e3
set ileak = -1e3

repeat 16
    let b3 = floor($code / 8)
    let b2 = floor($code / 4) - 2 * b3
    let b1 = floor($code / 2) - 2 * floor($code / 4)
    let b0 = $code - 2 * floor($code / 2)
    alter vd3 dc = b3 * $vs
    alter vd2 dc = b2 * $vs
    alter vd1 dc = b1 * $vs
    alter vd0 dc = b0 * $vs
    op

    let i_na = -i(vsup) * 1e9
    if i_na > $ileak
        set ileak = "$&i_na"
    end

    foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let q = v(qn$j)
        if $code > $j
            let n = $nlow + 1
            set nlow = "$&n"
            if q > $half
                let n = $wrong + 1
                set wrong = "$&n"
            end
            if q > $lowv
                set lowv = "$&q"
            end
        else
            let n = $nhigh + 1
            set nhigh = "$&n"
            if q < $half
                let n = $wrong + 1
                set wrong = "$&n"
            end
            if q < $highv
                set highv = "$&q"
            end
        end
    end

    let n = $code + 1
    set code = "$&n"
    destroy all
end

* No output judged in a class leaves its sentinel, which fails
let decoder_wrong    = $wrong
let decoder_low_v    = $lowv
let decoder_high_v   = $highv
let decoder_ileak_na = $ileak
let decoder_n_low    = $nlow
let decoder_n_high   = $nhigh
print decoder_wrong decoder_low_v decoder_high_v decoder_ileak_na
print decoder_n_low decoder_n_high
.endc
.end
