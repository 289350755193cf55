* ==============================================================================
* overlap.sp   Gaps between switches that change on one edge
* ==============================================================================

.include supplies.sp
.include ../build/kudova.spice

* input +0.44 V
vinp inp_source 0 0.82
vinn inn_source 0 0.38

* clock at 32 MHz, first rising edge at 10 ns
vclk clk_source 0 pulse(0 {vddd} 10n 0.2n 0.2n 15.425n 31.25n)

* PD falls at 0.2 us, so frame 1 starts at 260 ns and frame 2 at 760 ns
vpd pd 0 pwl(0 {vddd} 200n {vddd} 200.2n 0)

* The run starts from the PD state, as the wake-up run does.

.control
set num_threads=1
save v(vddd) v(vdda)
save v(xdut.xdac2p.refpb4) v(xdut.xdac2p.refpb3) v(xdut.xdac2p.refpb2) v(xdut.xdac2p.refpb1) v(xdut.xdac2p.refpb0)
save v(xdut.xdac2n.refpb4) v(xdut.xdac2n.refpb3) v(xdut.xdac2n.refpb2) v(xdut.xdac2n.refpb1) v(xdut.xdac2n.refpb0)
save v(xdut.xdac2p.refn4) v(xdut.xdac2p.refn3) v(xdut.xdac2p.refn2) v(xdut.xdac2p.refn1) v(xdut.xdac2p.refn0)
save v(xdut.xdac2n.refn4) v(xdut.xdac2n.refn3) v(xdut.xdac2n.refn2) v(xdut.xdac2n.refn1) v(xdut.xdac2n.refn0)
save v(xdut.xdac2p.setb) v(xdut.xdac2n.setb)
save v(xdut.xdac2p.parkb) v(xdut.xdac2n.parkb) v(xdut.xdac2p.park_buffered) v(xdut.xdac2n.park_buffered)
save v(xdut.xdac2p.sampleb) v(xdut.xdac2n.sampleb) v(xdut.xdac2p.sample_buffered) v(xdut.xdac2n.sample_buffered)
save v(xdut.xamp.xswitch.rstoff) v(xdut.xamp.xswitch.rston) v(xdut.xamp.xswitch.ampoff) v(xdut.xamp.xswitch.ampon)

* Frame 2 is the first periodic one. Its 7r is at 978.75 ns and its 9r at
* 1041.25 ns, and the run ends 4.75 ns after 9r.
tran 0.1n 1046n 0 0.5n uic

* ------------------------------------------------------------------------------
* Gate drives
* ------------------------------------------------------------------------------
* Each drive is in NMOS sense, in which a PMOS gate counts as its supply less
* its voltage, and is the strongest of both DAC halves. Every crossing is at
* half the driver's own supply.
let vd = mean(v(vddd))
let va = mean(v(vdda))
let half_d = vd / 2
let half_a = va / 2

* The dummy's VREFP switch is set in every frame, and each group is stepped
* on one half only, so both references have a switch to open at 7r whatever
* the code. The weaker of a group's two drives is above half the supply only
* while its VREFP and VREFN switches are both on.
let refp_on = v(vddd) * 0
let refn_on = v(vddd) * 0
let refs_both = v(vddd) * 0
let park_p = v(vddd) * 0
let park_n = v(vddd) * 0
let sample_p = v(vddd) * 0
let sample_n = v(vddd) * 0
foreach side xdut.xdac2p xdut.xdac2n
  let drive = vd - v({$side}.setb)
  let refp_on = (refp_on + drive + abs(refp_on - drive)) / 2
  foreach group 0 1 2 3 4
    let drive = vd - v({$side}.refpb{$group})
    let refp_on = (refp_on + drive + abs(refp_on - drive)) / 2
    let drive_n = v({$side}.refn{$group})
    let refn_on = (refn_on + drive_n + abs(refn_on - drive_n)) / 2
    let weaker = (drive + drive_n - abs(drive - drive_n)) / 2
    let refs_both = (refs_both + weaker + abs(refs_both - weaker)) / 2
  end
  let drive = vd - v({$side}.parkb)
  let park_p = (park_p + drive + abs(park_p - drive)) / 2
  let drive = v({$side}.park_buffered)
  let park_n = (park_n + drive + abs(park_n - drive)) / 2
  let drive = vd - v({$side}.sampleb)
  let sample_p = (sample_p + drive + abs(sample_p - drive)) / 2
  let drive = v({$side}.sample_buffered)
  let sample_n = (sample_n + drive + abs(sample_n - drive)) / 2
end
let rst_p = va - v(xdut.xamp.xswitch.rstoff)
let rst_n = v(xdut.xamp.xswitch.rston)
let amp_p = va - v(xdut.xamp.xswitch.ampoff)
let amp_n = v(xdut.xamp.xswitch.ampon)

* ------------------------------------------------------------------------------
* Gaps at 7r and 9r of frame 2, negative where both switches conduct
* ------------------------------------------------------------------------------
* Each gap runs from a half of the opening switch to a half of the closing
* one. A pair's own gap is the least of its four.

meas tran set_park_pp_s trig refp_on val=half_d fall=1 td=978.75n targ park_p val=half_d rise=1 td=978.75n
meas tran set_park_pn_s trig refn_on val=half_d fall=1 td=978.75n targ park_p val=half_d rise=1 td=978.75n
meas tran set_park_np_s trig refp_on val=half_d fall=1 td=978.75n targ park_n val=half_d rise=1 td=978.75n
meas tran set_park_nn_s trig refn_on val=half_d fall=1 td=978.75n targ park_n val=half_d rise=1 td=978.75n

meas tran park_sample_pp_s trig park_p val=half_d fall=1 td=1041.25n targ sample_p val=half_d rise=1 td=1041.25n
meas tran park_sample_pn_s trig park_n val=half_d fall=1 td=1041.25n targ sample_p val=half_d rise=1 td=1041.25n
meas tran park_sample_np_s trig park_p val=half_d fall=1 td=1041.25n targ sample_n val=half_d rise=1 td=1041.25n
meas tran park_sample_nn_s trig park_n val=half_d fall=1 td=1041.25n targ sample_n val=half_d rise=1 td=1041.25n

meas tran rst_amp_pp_s trig rst_p val=half_a fall=1 td=1041.25n targ amp_p val=half_a rise=1 td=1041.25n
meas tran rst_amp_pn_s trig rst_n val=half_a fall=1 td=1041.25n targ amp_p val=half_a rise=1 td=1041.25n
meas tran rst_amp_np_s trig rst_p val=half_a fall=1 td=1041.25n targ amp_n val=half_a rise=1 td=1041.25n
meas tran rst_amp_nn_s trig rst_n val=half_a fall=1 td=1041.25n targ amp_n val=half_a rise=1 td=1041.25n

* from 0r of frame 2, over the set, the five steps and the release at 7r
meas tran refs_both_peak max refs_both from=760n to=984n

let set_park_pmos_ps = 1e12 * set_park_pp_s
let set_park_nmos_ps = 1e12 * set_park_nn_s
let set_park_cross = (set_park_pn_s + set_park_np_s - abs(set_park_pn_s - set_park_np_s)) / 2
let set_park_same = (set_park_pp_s + set_park_nn_s - abs(set_park_pp_s - set_park_nn_s)) / 2
let set_park_ps = 1e12 * (set_park_cross + set_park_same - abs(set_park_cross - set_park_same)) / 2

let park_sample_pmos_ps = 1e12 * park_sample_pp_s
let park_sample_nmos_ps = 1e12 * park_sample_nn_s
let park_sample_cross = (park_sample_pn_s + park_sample_np_s - abs(park_sample_pn_s - park_sample_np_s)) / 2
let park_sample_same = (park_sample_pp_s + park_sample_nn_s - abs(park_sample_pp_s - park_sample_nn_s)) / 2
let park_sample_ps = 1e12 * (park_sample_cross + park_sample_same - abs(park_sample_cross - park_sample_same)) / 2

let rst_amp_pmos_ps = 1e12 * rst_amp_pp_s
let rst_amp_nmos_ps = 1e12 * rst_amp_nn_s
let rst_amp_cross = (rst_amp_pn_s + rst_amp_np_s - abs(rst_amp_pn_s - rst_amp_np_s)) / 2
let rst_amp_same = (rst_amp_pp_s + rst_amp_nn_s - abs(rst_amp_pp_s - rst_amp_nn_s)) / 2
let rst_amp_ps = 1e12 * (rst_amp_cross + rst_amp_same - abs(rst_amp_cross - rst_amp_same)) / 2

let refs_both_margin_mv = 1000 * (half_d - refs_both_peak)

echo "set_park_pmos_ps = $&set_park_pmos_ps"
echo "set_park_nmos_ps = $&set_park_nmos_ps"
echo "set_park_ps = $&set_park_ps"
echo "park_sample_pmos_ps = $&park_sample_pmos_ps"
echo "park_sample_nmos_ps = $&park_sample_nmos_ps"
echo "park_sample_ps = $&park_sample_ps"
echo "rst_amp_pmos_ps = $&rst_amp_pmos_ps"
echo "rst_amp_nmos_ps = $&rst_amp_nmos_ps"
echo "rst_amp_ps = $&rst_amp_ps"
echo "refs_both_margin_mv = $&refs_both_margin_mv"
.endc

.end
