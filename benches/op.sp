da4 operating point of its lines, cells and bias

* SUPPLY LEAD
Vdd supply 0 dc {vdd}
Llead supply lead 1n
Rlead lead VDD 0.1

* PORTS
Rport1 port1 0 50
Cblock1 port1 RFIN 1n
Rport2 port2 0 50
Cblock2 port2 RFOUT 1n

* DA4
Xdut RFIN RFOUT VDD 0 da4

.control
set num_threads=1
op
let line_v = v(xdut.d1)
let gate_v = v(xdut.g1)
let bias_v = v(xdut.bias)
let rd_drop_v = v(VDD) - v(xdut.dt)

* THE CELLS, WHOSE DRAIN CURRENT FLOWS IN RD AND IN THE BIAS GENERATOR'S DRAIN FEED
let cell_gm_ms = (@n.xdut.xcell1.xm1.nsg13_lv_nmos[gm] + @n.xdut.xcell1.xm2.nsg13_lv_nmos[gm]) * 1e3
let cell_gds_ms = (@n.xdut.xcell1.xm1.nsg13_lv_nmos[gds] + @n.xdut.xcell1.xm2.nsg13_lv_nmos[gds]) * 1e3
let cell1_ma = (@n.xdut.xcell1.xm1.nsg13_lv_nmos[ids] + @n.xdut.xcell1.xm2.nsg13_lv_nmos[ids]) * 1e3
let cell2_ma = (@n.xdut.xcell2.xm1.nsg13_lv_nmos[ids] + @n.xdut.xcell2.xm2.nsg13_lv_nmos[ids]) * 1e3
let cell3_ma = (@n.xdut.xcell3.xm1.nsg13_lv_nmos[ids] + @n.xdut.xcell3.xm2.nsg13_lv_nmos[ids]) * 1e3
let cell4_ma = (@n.xdut.xcell4.xm1.nsg13_lv_nmos[ids] + @n.xdut.xcell4.xm2.nsg13_lv_nmos[ids]) * 1e3
let cells_ma = cell1_ma + cell2_ma + cell3_ma + cell4_ma

* THE DRAIN FEED: F3, the tenth device of da4_bias as towpath writes it, sources into dt beside Rd through an rsil body
let feed_ma = @n.xdut.xbias.xm10.nsg13_lv_pmos[ids] * 1e3
let feed_gds_ms = @n.xdut.xbias.xm10.nsg13_lv_pmos[gds] * 1e3
let feed_gm_ms = @n.xdut.xbias.xm10.nsg13_lv_pmos[gm] * 1e3
let rd_ohm = rd_drop_v / (cells_ma - feed_ma) * 1e3
let gm_rd = cell_gm_ms * rd_ohm / 1e3
print line_v gate_v bias_v rd_drop_v cell_gm_ms cell_gds_ms cells_ma feed_ma feed_gds_ms feed_gm_ms rd_ohm gm_rd
.endc
.end
