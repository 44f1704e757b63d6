Priham IIP2 mechanism, one tail device stepped, two tones at 2LO + 5 and 6 MHz

.include ../../../spice/priham.spice
.param vcc_v={vdd} trim_code=32

* experiment switches, set by signoff's --at
* step_area      area factor of X419, one of tail A's three devices
* ideal_tails    1 puts ideal sinks of the tails' DC currents in place of the tail devices
* pair_ibei      scale of the pair devices' ibei (forward beta down by about its inverse)
* pair_rb        scale of the pair devices' rbx and rbi
* freq_scale     LO, RF, tone offsets and the limiter's poles divided by it
* pair_step_area area factor of X346, one of the 24 units of pair A's LO device
.param step_area=1 ideal_tails=0 pair_ibei=1 pair_rb=1 freq_scale=1 pair_step_area=1
.csparam step_area=step_area
.csparam pair_step_area=pair_step_area
.csparam ideal_tails=ideal_tails
.csparam pair_ibei=pair_ibei
.csparam pair_rb=pair_rb
.csparam freq_scale=freq_scale

* first tone from the fixture's source, 20 mV peak EMF at 2LO + 5 MHz
.param lo_amp=0.3 rf_amp=20m rf_freq={2.445e9/freq_scale} rf_phase=0
.csparam lo_amp=lo_amp
.include ../../fixture.spice

* Second tone, 20 mV peak EMF at 2LO + 6 MHz. A current of EMF / 100 ohm
* across the pins, in parallel with the fixture's source branch, adds that
* EMF in series with the same 100 ohm.
irf2 rfn rfp dc 0 sin(0 0.2m {2.446e9/freq_scale} 0 0 0)

* AC current probes into the core's outputs, open at DC, for the load's pole
iprobe_p 0 xdut.outp dc 0 ac 1
iprobe_n 0 xdut.outn dc 0 ac 1 180

* ideal tail sinks and the tails' base current on VBN, zero unless ideal_tails
itail_a xdut.xcore.taila 0 dc 0
itail_b xdut.xcore.tailb 0 dc 0
ibase_tails xdut.vbn 0 dc 0

* extra capacitance on the LO and LOB nodes for freq_scale, zero otherwise
cslow_lo xdut.lo 0 1e-18
cslow_lob xdut.lob 0 1e-18
inode_probe 0 xdut.lo dc 0 ac 0
inode_probe_b 0 xdut.lob dc 0 ac 0

.options klu

.control
let f_lo = 1.22e9/freq_scale
let f_a = 2*f_lo + 5e6/freq_scale
let f_b = 2*f_lo + 6e6/freq_scale
let f_im = 1e6/freq_scale
let f_if_a = 5e6/freq_scale
let f_if_b = 6e6/freq_scale
let t_step = 10e-12*freq_scale
let t_start = 0.1e-6*freq_scale
let t_stop = 1.1e-6*freq_scale

* step one device of tail A, and one unit of pair A's LO device
alter @q.xdut.xcore.x419.qnpn13g2[area] = $&step_area
alter @q.xdut.xcore.x346.qnpn13g2[area] = $&pair_step_area

* scale the 96 pair units' models (X322 to X417)
if pair_ibei ne 1 or pair_rb ne 1
  let dev = 322
  while dev le 417
    let old = @xdut.xcore.x{$&dev}:npn13g2_nx_vbic[ibei]
    let new = old*pair_ibei
    altermod @xdut.xcore.x{$&dev}:npn13g2_nx_vbic[ibei] = $&new
    let old = @xdut.xcore.x{$&dev}:npn13g2_nx_vbic[rbx]
    let new = old*pair_rb
    altermod @xdut.xcore.x{$&dev}:npn13g2_nx_vbic[rbx] = $&new
    let old = @xdut.xcore.x{$&dev}:npn13g2_nx_vbic[rbi]
    let new = old*pair_rb
    altermod @xdut.xcore.x{$&dev}:npn13g2_nx_vbic[rbi] = $&new
    let dev = dev + 1
  end
  let pair_ibei_now = @xdut.xcore.x322:npn13g2_nx_vbic[ibei]
  let pair_rbx_now = @xdut.xcore.x417:npn13g2_nx_vbic[rbx]
  let pair_rbi_now = @xdut.xcore.x417:npn13g2_nx_vbic[rbi]
  echo "pair_ibei_model = $&pair_ibei_now"
  echo "pair_rbx_ohm = $&pair_rbx_now"
  echo "pair_rbi_ohm = $&pair_rbi_now"
end

* read the tails and one pair unit at the operating point
op
let ita_op = @q.xdut.xcore.x419.qnpn13g2[ic] + @q.xdut.xcore.x420.qnpn13g2[ic] + @q.xdut.xcore.x421.qnpn13g2[ic]
let itb_op = @q.xdut.xcore.x418.qnpn13g2[ic] + @q.xdut.xcore.x422.qnpn13g2[ic] + @q.xdut.xcore.x423.qnpn13g2[ic]
let ibt_op = @q.xdut.xcore.x419.qnpn13g2[ib] + @q.xdut.xcore.x420.qnpn13g2[ib] + @q.xdut.xcore.x421.qnpn13g2[ib] + @q.xdut.xcore.x418.qnpn13g2[ib] + @q.xdut.xcore.x422.qnpn13g2[ib] + @q.xdut.xcore.x423.qnpn13g2[ib]
let beta_pair = @q.xdut.xcore.x322.qnpn13g2[ic]/@q.xdut.xcore.x322.qnpn13g2[ib]
let beta_tail = @q.xdut.xcore.x419.qnpn13g2[ic]/@q.xdut.xcore.x419.qnpn13g2[ib]
let area_step = @q.xdut.xcore.x419.qnpn13g2[area]
let ita_op_ua = 1e6*ita_op
let itb_op_ua = 1e6*itb_op
let ibt_op_ua = 1e6*ibt_op
echo "x419_area = $&area_step"
let pair_area_step = @q.xdut.xcore.x346.qnpn13g2[area]
echo "x346_area = $&pair_area_step"
echo "tail_a_op_ua = $&ita_op_ua"
echo "tail_b_op_ua = $&itb_op_ua"
echo "tail_base_op_ua = $&ibt_op_ua"
echo "beta_pair = $&beta_pair"
echo "beta_tail = $&beta_tail"

* swap the tail devices for ideal sinks of the same DC currents
* The devices stay in the netlist at a negligible area, so that the draws
* and the node list are unchanged, and VBN keeps their base current.
if ideal_tails eq 1
  alter @itail_a[dc] = $&ita_op
  alter @itail_b[dc] = $&itb_op
  alter @ibase_tails[dc] = $&ibt_op
  alter @q.xdut.xcore.x418.qnpn13g2[area] = 1e-6
  alter @q.xdut.xcore.x419.qnpn13g2[area] = 1e-6
  alter @q.xdut.xcore.x420.qnpn13g2[area] = 1e-6
  alter @q.xdut.xcore.x421.qnpn13g2[area] = 1e-6
  alter @q.xdut.xcore.x422.qnpn13g2[area] = 1e-6
  alter @q.xdut.xcore.x423.qnpn13g2[area] = 1e-6
end

* slow the LO path by freq_scale
* The limiter's coupling, compensation and RF-bias filter capacitors scale
* directly. The LO and LOB poles are loaded mostly by the core's tracks and
* pair bases, so each node gets a grounded capacitor of (freq_scale - 1)
* times its own capacitance, read by AC at the operating point. The read is
* taken at 1.22 GHz, where the scaled lead capacitor shorts its resistor; at
* 50 MHz the lead network behind the LO node read as 1.4 pF and the drive
* came out at a third.
if freq_scale ne 1
  alter @vlop[sin] = [ 0 $&lo_amp $&f_lo 0 0 0 ]
  alter @vlon[sin] = [ 0 $&lo_amp $&f_lo 0 0 180 ]
  alter @c.xdut.xlo.xcinp.c1[scale] = $&freq_scale
  alter @c.xdut.xlo.xcinn.c1[scale] = $&freq_scale
  alter @c.xdut.xlo.xcb.c1[scale] = $&freq_scale
  alter @c.xdut.xlo.xclpf.c1[scale] = $&freq_scale
  alter @c.xdut.xlo.xclpfd.c1[scale] = $&freq_scale
  alter @vrf[acmag] = 0
  alter @iprobe_p[acmag] = 0
  alter @iprobe_n[acmag] = 0
  alter @inode_probe[acmag] = 1
  ac lin 1 1.22e9 1.22e9
  let c_node = imag(1/v(xdut.lo))/(2*pi*1.22e9)
  let c_add = (freq_scale - 1)*c_node
  let c_node_ff = 1e15*c_node
  echo "lo_node_c_ff = $&c_node_ff"
  alter cslow_lo = $&c_add
  alter @inode_probe[acmag] = 0
  alter @inode_probe_b[acmag] = 1
  ac lin 1 1.22e9 1.22e9
  let c_node = imag(1/v(xdut.lob))/(2*pi*1.22e9)
  let c_add = (freq_scale - 1)*c_node
  let c_node_ff = 1e15*c_node
  echo "lob_node_c_ff = $&c_node_ff"
  alter cslow_lob = $&c_add
  alter @inode_probe_b[acmag] = 0
  alter @vrf[acmag] = 1
  alter @iprobe_p[acmag] = 1
  alter @iprobe_n[acmag] = 1
end

* settle, then one coherent record of 1 us times freq_scale
save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.lo)
save @q.xdut.xcore.x418.qnpn13g2[ic] @q.xdut.xcore.x419.qnpn13g2[ic] @q.xdut.xcore.x420.qnpn13g2[ic]
save @q.xdut.xcore.x421.qnpn13g2[ic] @q.xdut.xcore.x422.qnpn13g2[ic] @q.xdut.xcore.x423.qnpn13g2[ic]
tran $&t_step $&t_stop $&t_start $&t_step
let ita = @q.xdut.xcore.x419.qnpn13g2[ic] + @q.xdut.xcore.x420.qnpn13g2[ic] + @q.xdut.xcore.x421.qnpn13g2[ic]
let itb = @q.xdut.xcore.x418.qnpn13g2[ic] + @q.xdut.xcore.x422.qnpn13g2[ic] + @q.xdut.xcore.x423.qnpn13g2[ic]
let vdrive = v(xdut.lo) - (v(rfp) + v(rfn))/2
linearize v(ifp) v(ifn) v(rfp) v(rfn) ita itb vdrive
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let n = length(vif) - 1
let vif = vif[0, n - 1]
let vrf = vrf[0, n - 1]
let vdrive = vdrive[0, n - 1]
let tt = time[0, n - 1]

* tones, IF products and the IM2 phasor
let w = 2*pi*f_a*tt
let tone_a = 2*sqrt(mean(vrf*cos(w))^2 + mean(vrf*sin(w))^2)
let w = 2*pi*f_b*tt
let tone_b = 2*sqrt(mean(vrf*cos(w))^2 + mean(vrf*sin(w))^2)
let w = 2*pi*f_im*tt
let im2_re = 2*mean(vif*cos(w))
let im2_im = 2*mean(vif*sin(w))
let im2 = sqrt(im2_re^2 + im2_im^2)
let w = 2*pi*f_if_a*tt
let if_a = 2*sqrt(mean(vif*cos(w))^2 + mean(vif*sin(w))^2)
let w = 2*pi*f_if_b*tt
let if_b = 2*sqrt(mean(vif*cos(w))^2 + mean(vif*sin(w))^2)
let if_dc = mean(vif)

* tail currents over the record, ideal sinks included
let ita_mean = mean(ita[0, n - 1]) + @itail_a[dc]
let itb_mean = mean(itb[0, n - 1]) + @itail_b[dc]
let tail_a_ua = 1e6*ita_mean
let tail_b_ua = 1e6*itb_mean
let tail_diff_pct = 200*(ita_mean - itb_mean)/(ita_mean + itb_mean)

* LO drive against the RF bases' common mode: mean and first three harmonics
let drive_dc_mv = 1e3*mean(vdrive)
let w = 2*pi*f_lo*tt
let drive_h1_mv = 2e3*sqrt(mean(vdrive*cos(w))^2 + mean(vdrive*sin(w))^2)
let w = 4*pi*f_lo*tt
let drive_h2_mv = 2e3*sqrt(mean(vdrive*cos(w))^2 + mean(vdrive*sin(w))^2)
let w = 6*pi*f_lo*tt
let drive_h3_mv = 2e3*sqrt(mean(vdrive*cos(w))^2 + mean(vdrive*sin(w))^2)

* IF pole of the load at the corner's operating point, from the probes
* alone (the fixture's RF source carries ac 1)
set record_plot = $curplot
save v(xdut.outp) v(xdut.outn)
alter @vrf[acmag] = 0
ac lin 3 1e3 1e6
let load_ratio = (v(xdut.outp)[0] - v(xdut.outn)[0])/(v(xdut.outp)[2] - v(xdut.outn)[2])
let pole = 1e6/imag(load_ratio)
let pole_mhz = pole/1e6
echo "if_pole_mhz = $&pole_mhz"

* gain at the IM2 frequency from the two fundamentals, through that pole
let tone_a = {$record_plot}.tone_a
let tone_b = {$record_plot}.tone_b
let im2 = {$record_plot}.im2
let gain_a = {$record_plot}.if_a/tone_a*sqrt(1 + (f_if_a/pole)^2)/sqrt(1 + (f_im/pole)^2)
let gain_b = {$record_plot}.if_b/tone_b*sqrt(1 + (f_if_b/pole)^2)/sqrt(1 + (f_im/pole)^2)
let gain_1 = (gain_a + gain_b)/2
let intercept = tone_a*tone_b*gain_1/im2
let iip2 = 10*log10(intercept^2/200/1e-3)

let tone_a_mv = 1e3*tone_a
let tone_b_mv = 1e3*tone_b
let im2_uv = 1e6*im2
let im2_re_uv = 1e6*{$record_plot}.im2_re
let im2_im_uv = 1e6*{$record_plot}.im2_im
let if_dc_mv = 1e3*{$record_plot}.if_dc
let gain_db = 20*log10(gain_1)
let tail_a_ua = {$record_plot}.tail_a_ua
let tail_b_ua = {$record_plot}.tail_b_ua
let tail_diff_pct = {$record_plot}.tail_diff_pct
let drive_dc_mv = {$record_plot}.drive_dc_mv
let drive_h1_mv = {$record_plot}.drive_h1_mv
let drive_h2_mv = {$record_plot}.drive_h2_mv
let drive_h3_mv = {$record_plot}.drive_h3_mv
echo "tone_a_mv = $&tone_a_mv"
echo "tone_b_mv = $&tone_b_mv"
echo "im2_re_uv = $&im2_re_uv"
echo "im2_im_uv = $&im2_im_uv"
echo "if_dc_mv = $&if_dc_mv"
echo "gain_im2_freq_db = $&gain_db"
echo "tail_a_ua = $&tail_a_ua"
echo "tail_b_ua = $&tail_b_ua"
echo "tail_diff_pct = $&tail_diff_pct"
echo "drive_dc_mv = $&drive_dc_mv"
echo "drive_h1_mv = $&drive_h1_mv"
echo "drive_h2_mv = $&drive_h2_mv"
echo "drive_h3_mv = $&drive_h3_mv"
echo "im2_uv = $&im2_uv"
echo "iip2_circuit_dbm = $&iip2"
.endc

.end
