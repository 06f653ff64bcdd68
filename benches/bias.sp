* ==============================================================================
* bias.sp  Operating point of the sinks and bias headroom
* ==============================================================================

.include ../cells/ophrys_tank.spice
.include fixture.spice
.include load.spice

* Each side's DC current is read from the drop across its coil's loss resistor
.control
op
let i_sink_hg_ua = 1e6 * (v(xdut.xcoilp.mid) - v(outp) + v(xdut.xcoiln.mid) - v(outn)) / (2 * 6.13)
let i_sink_hg_diff_pct = 100 * (v(xdut.xcoilp.mid) - v(outp) - v(xdut.xcoiln.mid) + v(outn)) / (v(xdut.xcoilp.mid) - v(outp) + v(xdut.xcoiln.mid) - v(outn))
let vg_v = v(xdut.xcore.vg)
let source_v = (v(inp) + v(inn)) / 2
let vg_room_v = v(vdd) - v(xdut.xcore.vg)
print i_sink_hg_ua i_sink_hg_diff_pct vg_v source_v vg_room_v

alterparam hg = 0
reset
op
let i_sink_lg_ua = 1e6 * (v(xdut.xcoilp.mid) - v(outp) + v(xdut.xcoiln.mid) - v(outn)) / (2 * 6.13)
print i_sink_lg_ua
.endc

.end
