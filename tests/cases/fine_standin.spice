* ============================================================
* fine_standin.spice  Test header: switched capacitors for nfet_01v8_lvt
* ============================================================
*
* Header of the fine bench's hand case (tests/fine.test). Gate to
* drain-source 1 fF, gate to body 0.3 fF, and with the drain below
* 0.5 V (control low) w fF more to drain-source and l fF more to
* body, so a device steps (w + l) fF, w of it seen at its control
* and l at its body. Extra capacitors switched by B-source
* conductances of 1 kS or 1 fS: ngspice's sw switch stayed open in
* AC whatever its control.

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1
cd  g d 1f
cdw g dw {w * 1f}
bdw dw d i = v(dw, d) * (v(d) < 0.5 ? 1e3 : 1e-15)
cb  g b 0.3f
cbl g bl {l * 1f}
bbl bl b i = v(bl, b) * (v(d) < 0.5 ? 1e3 : 1e-15)
.ends
