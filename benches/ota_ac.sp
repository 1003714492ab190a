ota_ac: open-loop gain of the OTA at three output levels, its swing and its unity-gain frequency
* The load is stage A's in phase 1, the position whose closed loop is the slowest (doc/ota.md):
* stage B's two input units to its virtual ground, and the 2 U feedback in series with the 6 U
* on the summing node, 3.5 U of kit MIM units in all.
* A DC servo holds OUT at VCM + vsh and is open above a few uHz: INN follows OUT - vsh through
* 1e9 H into 1 F, and the gain is read at 1 Hz from INP.
* gain_vcm_db, gain_top_db, gain_bottom_db: at OUT = VCM, VCM + 0.35 V and VCM - 0.35 V.
* swing_v: the widest range about VCM, in 10 mV steps, over which every step holds 66 dB;
* swing_top_v and swing_bottom_v are its ends.
* ugf_mhz at OUT = VCM, and open_loop_pm_deg there for reading only (ota_loop holds the margin).

.param vcm=0.9 ibias=0.25u

xdut inp inn out vdd 0 ibias ota
vdd vdd 0 {vdd}
* the block's bias sink
ibias ibias 0 {ibias}

* DC servo
vinp inp 0 dc {vcm} ac 1
esh s 0 out 0 1
vsh s s2 dc 0
lf s2 inn 1e9
cf inn 0 1

* load, kit MIM units of 10 x 10 um
xcb1 out 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb2 out 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1 out sn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2 out sn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs1 sn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs2 sn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs3 sn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs4 sn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs5 sn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs6 sn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* DC path of the load's inner node
rsn sn 0 1e12

.control
set num_threads=1
* the swing's gain: gain_vcm's least
set gain_min_db = 66
op
let vcm_v = v(inp)
set vcm = "$&vcm_v"
destroy all

* frequency response at VCM
ac dec 50 1 1e9
meas ac gain_1hz find vdb(out) at=1
meas ac ugf when vdb(out)=0
let phase = 180/pi*cph(v(out))
meas ac phase_at_ugf find phase at=ugf
let ugf_mhz = ugf/1e6
let open_loop_pm_deg = 180 + phase_at_ugf
let gain_vcm_db = gain_1hz
echo "gain_vcm_db = $&gain_vcm_db"
echo "ugf_mhz = $&ugf_mhz"
echo "open_loop_pm_deg = $&open_loop_pm_deg"
destroy all

* the swing ends
alter vsh dc = 0.35
ac lin 1 1 1
let gain_top_db = vdb(out)
echo "gain_top_db = $&gain_top_db"
destroy all
alter vsh dc = -0.35
ac lin 1 1 1
let gain_bottom_db = vdb(out)
echo "gain_bottom_db = $&gain_bottom_db"
destroy all

* swing: out from VCM in 10 mV steps each way until a step misses gain_min_db or reaches a rail
set least = 0
set most = 0
foreach sense 1 -1
  set k = 1
  set reached = 0
  while $k <= 90
    let level = $sense * $k * 0.01
    set level = "$&level"
    alter vsh dc = $level
    ac lin 1 1 1
    let g = vdb(out)
    set g = "$&g"
    destroy all
    if $g < $gain_min_db
      break
    end
    set reached = "$level"
    let next = $k + 1
    set k = "$&next"
  end
  if $sense > 0
    set most = "$reached"
  else
    set least = "$reached"
  end
end
let swing_v = $most - $least
let swing_top_v = $vcm + $most
let swing_bottom_v = $vcm + $least
echo "swing_v = $&swing_v"
echo "swing_top_v = $&swing_top_v"
echo "swing_bottom_v = $&swing_bottom_v"
.endc

.end
