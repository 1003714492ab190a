ota_bias: ratio errors of the OTA's bias mirrors at its operating point
* Unity feedback at VCM as in ota_dc. Each current is the sum over a device's fingers; only the schematic
* names its fingers (signoff sim signoff/ota.toml ota_bias --schematic). Each error is in %:
* top_a_pct, top_b_pct: a top source side against 6 times the IBIAS unit on its diode
* vbn_pct: the p mirror's feed of VBN against its input, the IBIAS unit; vcn_pct: the lone feed of VCN against it
* tail_pct: the tail against 8 times the n mirror's input; vcp_pct: the VCP sink against that input

.param vcm=0.9 ibias=0.25u

xdut cm out out vdd 0 ibias ota
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
ibias ibias 0 {ibias}

.control
set num_threads=1
op
let top_a = 0
let top_b = 0
foreach k 1 2 3 4 5 6
  let top_a = top_a + @m.xdut.xota_top.xda_{$k}.msky130_fd_pr__pfet_01v8[id]
  let top_b = top_b + @m.xdut.xota_top.xdb_{$k}.msky130_fd_pr__pfet_01v8[id]
end
let p_in = @m.xdut.xota_pbias.xin_1.msky130_fd_pr__pfet_01v8[id]
let p_vbn = @m.xdut.xota_pbias.xout1_1.msky130_fd_pr__pfet_01v8[id]
let p_vcn = @m.xdut.xfv.msky130_fd_pr__pfet_01v8[id]
let n_in = 0
let n_vcp = 0
foreach k 1 2
  let n_in = n_in + @m.xdut.xota_nbias.xin_{$k}.msky130_fd_pr__nfet_01v8[id]
  let n_vcp = n_vcp + @m.xdut.xota_nbias.xout2_{$k}.msky130_fd_pr__nfet_01v8[id]
end
let tail = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let tail = tail + @m.xdut.xota_nbias.xout1_{$k}.msky130_fd_pr__nfet_01v8[id]
end
let top_a_pct = 100*(top_a/(6*p_in) - 1)
let top_b_pct = 100*(top_b/(6*p_in) - 1)
let vbn_pct = 100*(p_vbn/p_in - 1)
let vcn_pct = 100*(p_vcn/p_in - 1)
let tail_pct = 100*(tail/(8*n_in) - 1)
let vcp_pct = 100*(n_vcp/n_in - 1)
echo "top_a_pct = $&top_a_pct"
echo "top_b_pct = $&top_b_pct"
echo "vbn_pct = $&vbn_pct"
echo "vcn_pct = $&vcn_pct"
echo "tail_pct = $&tail_pct"
echo "vcp_pct = $&vcp_pct"
.endc

.end
