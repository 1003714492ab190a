ota_op: small-signal figures of the OTA's devices at its operating point, for the hand figures of doc/ota.md
* Unity feedback at VCM as in ota_dc. Each figure is the sum over one side's fingers, in uS, uA or fF,
* and the drain-source voltages of the top source, the load and the tail;
* only the schematic names its fingers (signoff sim signoff/ota.toml ota_op --schematic).

.param vcm=0.9 ibias=0.25u

xdut cm out out vdd 0 ibias ota
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
ibias ibias 0 {ibias}

.control
set num_threads=1
op
* input pair, side A: 4 fingers
let id_in = 0
let gm_in = 0
let gds_in = 0
let cgg_in = 0
foreach k 1 2 3 4
  let id_in = id_in + @m.xdut.xota_pair.xda_{$k}.msky130_fd_pr__nfet_01v8[id]
  let gm_in = gm_in + @m.xdut.xota_pair.xda_{$k}.msky130_fd_pr__nfet_01v8[gm]
  let gds_in = gds_in + @m.xdut.xota_pair.xda_{$k}.msky130_fd_pr__nfet_01v8[gds]
  let cgg_in = cgg_in + @m.xdut.xota_pair.xda_{$k}.msky130_fd_pr__nfet_01v8[cgg]
end
* top source, side B: 6 fingers
let id_top = 0
let gm_top = 0
let gds_top = 0
foreach k 1 2 3 4 5 6
  let id_top = id_top + @m.xdut.xota_top.xdb_{$k}.msky130_fd_pr__pfet_01v8[id]
  let gm_top = gm_top + @m.xdut.xota_top.xdb_{$k}.msky130_fd_pr__pfet_01v8[gm]
  let gds_top = gds_top + @m.xdut.xota_top.xdb_{$k}.msky130_fd_pr__pfet_01v8[gds]
end
* load, side B: 4 fingers
let id_load = 0
let gm_load = 0
let gds_load = 0
foreach k 1 2 3 4
  let id_load = id_load + @m.xdut.xota_load.xdb_{$k}.msky130_fd_pr__nfet_01v8[id]
  let gm_load = gm_load + @m.xdut.xota_load.xdb_{$k}.msky130_fd_pr__nfet_01v8[gm]
  let gds_load = gds_load + @m.xdut.xota_load.xdb_{$k}.msky130_fd_pr__nfet_01v8[gds]
end
* output cascodes
let gm_cp = @m.xdut.xcp2.msky130_fd_pr__pfet_01v8[gm]
let gds_cp = @m.xdut.xcp2.msky130_fd_pr__pfet_01v8[gds]
let gm_cn = @m.xdut.xcn2.msky130_fd_pr__nfet_01v8[gm]
let gds_cn = @m.xdut.xcn2.msky130_fd_pr__nfet_01v8[gds]
let gmb_cp = @m.xdut.xcp2.msky130_fd_pr__pfet_01v8[gmbs]
let gmb_cn = @m.xdut.xcn2.msky130_fd_pr__nfet_01v8[gmbs]

let id_in_ua = 1e6*abs(id_in)
let gm_in_us = 1e6*gm_in
let gds_in_us = 1e6*gds_in
let cgg_in_ff = 1e15*cgg_in
let id_top_ua = 1e6*abs(id_top)
let gm_top_us = 1e6*gm_top
let gds_top_us = 1e6*gds_top
let id_load_ua = 1e6*abs(id_load)
let gm_load_us = 1e6*gm_load
let gds_load_us = 1e6*gds_load
let gm_cp_us = 1e6*gm_cp
let gds_cp_us = 1e6*gds_cp
let gm_cn_us = 1e6*gm_cn
let gds_cn_us = 1e6*gds_cn
let gmb_cp_us = 1e6*gmb_cp
let gmb_cn_us = 1e6*gmb_cn
* headroom of the sources
let vsd_top_v = v(vdd) - v(xdut.fa)
let vds_load_v = v(xdut.y2)
let vds_tail_v = v(xdut.tail)
echo "vsd_top_v = $&vsd_top_v"
echo "vds_load_v = $&vds_load_v"
echo "vds_tail_v = $&vds_tail_v"
echo "id_in_ua = $&id_in_ua"
echo "gm_in_us = $&gm_in_us"
echo "gds_in_us = $&gds_in_us"
echo "cgg_in_ff = $&cgg_in_ff"
echo "id_top_ua = $&id_top_ua"
echo "gm_top_us = $&gm_top_us"
echo "gds_top_us = $&gds_top_us"
echo "id_load_ua = $&id_load_ua"
echo "gm_load_us = $&gm_load_us"
echo "gds_load_us = $&gds_load_us"
echo "gm_cp_us = $&gm_cp_us"
echo "gds_cp_us = $&gds_cp_us"
echo "gm_cn_us = $&gm_cn_us"
echo "gds_cn_us = $&gds_cn_us"
echo "gmb_cp_us = $&gmb_cp_us"
echo "gmb_cn_us = $&gmb_cn_us"
.endc

.end
