caparray_cap: capacitance of each group of the array caparray, from the AC current into its top plate
* Every plate is held by a source at 0 V DC. The top plates carry no AC; one bottom plate at a time carries 1 V at 100 kHz.
* c_NAME_ff = Im(I(NAME_top)) / (2 pi f): the group's own capacitance, every other plate held at AC ground.
* ratio_err_pct = (c_int / c_sw) / 10 - 1, in %. trimK_err_pct = c_trimK / (2^K c_sw) - 1, in %.
* NAME_excess_pct = c_NAME / (units x the kit model's 10 x 10 um unit at the corner) - 1, in %: what the
* wiring and the extraction add to the drawn units.

.param freq=100k
.csparam freq={freq}
.csparam cunit={sw_cap_mim_ca*(10 + sw_cap_mim_dw*1e6)*(10 + sw_cap_mim_dw*1e6)}

xdut int_top int_bot sw_top sw_bot trim0_top trim0_bot trim1_top trim1_bot trim2_top trim2_bot trim3_top trim3_bot
+ 0 caparray

vt_int int_top 0 dc 0 ac 0
vt_sw sw_top 0 dc 0 ac 0
vt_trim0 trim0_top 0 dc 0 ac 0
vt_trim1 trim1_top 0 dc 0 ac 0
vt_trim2 trim2_top 0 dc 0 ac 0
vt_trim3 trim3_top 0 dc 0 ac 0
vb_int int_bot 0 dc 0 ac 0
vb_sw sw_bot 0 dc 0 ac 0
vb_trim0 trim0_bot 0 dc 0 ac 0
vb_trim1 trim1_bot 0 dc 0 ac 0
vb_trim2 trim2_bot 0 dc 0 ac 0
vb_trim3 trim3_bot 0 dc 0 ac 0

.control
set num_threads=1
let omega = 2*pi*freq

* One AC run a group. Each run starts a new plot, so each figure is kept in two variables: a variable
* holds six digits, and its whole fF and the rest, kept apart, hold it to a part in 1e9.
foreach group int sw trim0 trim1 trim2 trim3
  alter @vb_{$group}[acmag] = 1
  ac lin 1 $&freq $&freq
  let c = 1e15*imag(i(vt_{$group}))/omega
  let whole = floor(c)
  let rest = c - whole
  set whole_{$group} = $&whole
  set rest_{$group} = $&rest
  echo "c_{$group}_ff = $&c"
  alter @vb_{$group}[acmag] = 0
end

let c_int = $whole_int + $rest_int
let c_sw = $whole_sw + $rest_sw
let c_trim0 = $whole_trim0 + $rest_trim0
let c_trim1 = $whole_trim1 + $rest_trim1
let c_trim2 = $whole_trim2 + $rest_trim2
let c_trim3 = $whole_trim3 + $rest_trim3
let ratio_err_pct = 100*(c_int/c_sw/10 - 1)
let trim0_err_pct = 100*(c_trim0/c_sw - 1)
let trim1_err_pct = 100*(c_trim1/(2*c_sw) - 1)
let trim2_err_pct = 100*(c_trim2/(4*c_sw) - 1)
let trim3_err_pct = 100*(c_trim3/(8*c_sw) - 1)
let int_excess_pct = 100*(c_int/(10*1e15*cunit) - 1)
let sw_excess_pct = 100*(c_sw/(1e15*cunit) - 1)
let unit_model_ff = 1e15*cunit
echo "ratio_err_pct = $&ratio_err_pct"
echo "trim0_err_pct = $&trim0_err_pct"
echo "trim1_err_pct = $&trim1_err_pct"
echo "trim2_err_pct = $&trim2_err_pct"
echo "trim3_err_pct = $&trim3_err_pct"
echo "int_excess_pct = $&int_excess_pct"
echo "sw_excess_pct = $&sw_excess_pct"
echo "unit_model_ff = $&unit_model_ff"
.endc

.end
