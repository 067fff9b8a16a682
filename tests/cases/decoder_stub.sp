* ============================================================
* decoder_stub.sp  Behavioural decoder for the bench's own tests
* ============================================================
*
* Stands in for the extracted decoder in benches/decoder_dc.sp,
* so that the bench's counting and worst levels can be held to
* hand values. Global parameters, set by the test's deck:
*   lo, hi    levels of an output meant low and meant high (V)
*   slope     added per output index to lo, taken off hi (V)
*   rev       1 takes the slope from output 15 down instead
*   inv       1 gives active-high outputs (wrong sense)
*   shift     outputs compare the code with j - shift
*   ia, ib    supply current ia + ib * code (nA)
* Ideal sources: a test fixture, never a signed-off block.

.subckt decoder d3 d2 d1 d0 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11 qn12 qn13 qn14 qn15 vdd vss
bx x vss v = 8 * (v(d3) > 0.5) + 4 * (v(d2) > 0.5) + 2 * (v(d1) > 0.5) + (v(d0) > 0.5)
rx x vss 1meg
bi vdd vss i = (ia + ib * v(x)) * 1e-9
bq0 qn0 vss v = ((v(x) > 0.5 - shift) != inv) ? (lo + slope * (rev ? 15 : 0)) : (hi - slope * (rev ? 15 : 0))
rq0 qn0 vss 1meg
bq1 qn1 vss v = ((v(x) > 1.5 - shift) != inv) ? (lo + slope * (rev ? 14 : 1)) : (hi - slope * (rev ? 14 : 1))
rq1 qn1 vss 1meg
bq2 qn2 vss v = ((v(x) > 2.5 - shift) != inv) ? (lo + slope * (rev ? 13 : 2)) : (hi - slope * (rev ? 13 : 2))
rq2 qn2 vss 1meg
bq3 qn3 vss v = ((v(x) > 3.5 - shift) != inv) ? (lo + slope * (rev ? 12 : 3)) : (hi - slope * (rev ? 12 : 3))
rq3 qn3 vss 1meg
bq4 qn4 vss v = ((v(x) > 4.5 - shift) != inv) ? (lo + slope * (rev ? 11 : 4)) : (hi - slope * (rev ? 11 : 4))
rq4 qn4 vss 1meg
bq5 qn5 vss v = ((v(x) > 5.5 - shift) != inv) ? (lo + slope * (rev ? 10 : 5)) : (hi - slope * (rev ? 10 : 5))
rq5 qn5 vss 1meg
bq6 qn6 vss v = ((v(x) > 6.5 - shift) != inv) ? (lo + slope * (rev ? 9 : 6)) : (hi - slope * (rev ? 9 : 6))
rq6 qn6 vss 1meg
bq7 qn7 vss v = ((v(x) > 7.5 - shift) != inv) ? (lo + slope * (rev ? 8 : 7)) : (hi - slope * (rev ? 8 : 7))
rq7 qn7 vss 1meg
bq8 qn8 vss v = ((v(x) > 8.5 - shift) != inv) ? (lo + slope * (rev ? 7 : 8)) : (hi - slope * (rev ? 7 : 8))
rq8 qn8 vss 1meg
bq9 qn9 vss v = ((v(x) > 9.5 - shift) != inv) ? (lo + slope * (rev ? 6 : 9)) : (hi - slope * (rev ? 6 : 9))
rq9 qn9 vss 1meg
bq10 qn10 vss v = ((v(x) > 10.5 - shift) != inv) ? (lo + slope * (rev ? 5 : 10)) : (hi - slope * (rev ? 5 : 10))
rq10 qn10 vss 1meg
bq11 qn11 vss v = ((v(x) > 11.5 - shift) != inv) ? (lo + slope * (rev ? 4 : 11)) : (hi - slope * (rev ? 4 : 11))
rq11 qn11 vss 1meg
bq12 qn12 vss v = ((v(x) > 12.5 - shift) != inv) ? (lo + slope * (rev ? 3 : 12)) : (hi - slope * (rev ? 3 : 12))
rq12 qn12 vss 1meg
bq13 qn13 vss v = ((v(x) > 13.5 - shift) != inv) ? (lo + slope * (rev ? 2 : 13)) : (hi - slope * (rev ? 2 : 13))
rq13 qn13 vss 1meg
bq14 qn14 vss v = ((v(x) > 14.5 - shift) != inv) ? (lo + slope * (rev ? 1 : 14)) : (hi - slope * (rev ? 1 : 14))
rq14 qn14 vss 1meg
bq15 qn15 vss v = ((v(x) > 15.5 - shift) != inv) ? (lo + slope * (rev ? 0 : 15)) : (hi - slope * (rev ? 0 : 15))
rq15 qn15 vss 1meg
.ends
