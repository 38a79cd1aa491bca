VGA loop gains: offset loop at maximum gain, gain servo over vctrl, bias servos
.include ../circuits/vga_core.spice
.include ../circuits/vga_ctrl.spice
.include ../circuits/vga_dcoc.spice
.include ../circuits/vga_bias.spice
.include fixture.spice

Vdd vdd 0 {vdd}
Vbg vbg 0 1.2
Xref vbg ibias vdd 0 vga_iref
Vctl ctl 0 1.0
Rctl ctl vctrl 10k
Rsp vcmo inp 500
Rsn vcmo inn 500

* the top level, each loop opened at a probe
Xcore inp inn outp outn vg vci vcref vbn vbna vdd 0 vga_core
* trims at the middle codes, normal mode
Xctrl vctrl vg vgr vio vii vcmo vbn vbna vcref vbgen 0 0 0 calout 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd vdd 0
+ vga_ctrl
Xdcoc outp outn vc vbota vdd 0 vga_dcoc
Xbias ibias vbn vbna vbgen vbota vcref vcmo vcmi trs trsi cmb cmbi vdd 0 vga_bias
Xload outp outn 0 vga_load

* probes: a voltage source from the driven input to the driving output, a current into the output
Vpoff vci vc dc 0 ac 0
Ipoff 0 vc dc 0 ac 0
Vpsrv vgr vg dc 0 ac 0
Ipsrv 0 vg dc 0 ac 0
Vpvi vii vio dc 0 ac 0
Ipvi 0 vio dc 0 ac 0
Vptrs trsi trs dc 0 ac 0
Iptrs 0 trs dc 0 ac 0
Vpcmb cmbi cmb dc 0 ac 0
Ipcmb 0 cmb dc 0 ac 0

.control
set num_threads=1
shell rm -f loop_*.txt

* offset loop and bias servos at maximum gain
op
alter @vpoff[acmag] = 1
ac dec 20 1 1g
wrdata loop_offset_v.txt real(v(vc)) imag(v(vc)) real(v(vci)) imag(v(vci))
alter @vpoff[acmag] = 0
alter @ipoff[acmag] = 1
ac dec 20 1 1g
wrdata loop_offset_i.txt real(i(vpoff)) imag(i(vpoff))
alter @ipoff[acmag] = 0
alter @vptrs[acmag] = 1
ac dec 20 1 1g
wrdata loop_trs_v.txt real(v(trs)) imag(v(trs)) real(v(trsi)) imag(v(trsi))
alter @vptrs[acmag] = 0
alter @iptrs[acmag] = 1
ac dec 20 1 1g
wrdata loop_trs_i.txt real(i(vptrs)) imag(i(vptrs))
alter @iptrs[acmag] = 0
alter @vpcmb[acmag] = 1
ac dec 20 1 1g
wrdata loop_cmb_v.txt real(v(cmb)) imag(v(cmb)) real(v(cmbi)) imag(v(cmbi))
alter @vpcmb[acmag] = 0
alter @ipcmb[acmag] = 1
ac dec 20 1 1g
wrdata loop_cmb_i.txt real(i(vpcmb)) imag(i(vpcmb))
alter @ipcmb[acmag] = 0

* gain servo over the whole control range
foreach val 0.2 0.35 0.5 0.6 0.7 0.85 1.0
  alter vctl dc = $val
  op
  alter @vpsrv[acmag] = 1
  ac dec 20 1 1g
  set vrun = loop_servo_{$val}_v.txt
  wrdata $vrun real(v(vg)) imag(v(vg)) real(v(vgr)) imag(v(vgr))
  alter @vpsrv[acmag] = 0
  alter @ipsrv[acmag] = 1
  ac dec 20 1 1g
  set irun = loop_servo_{$val}_i.txt
  wrdata $irun real(i(vpsrv)) imag(i(vpsrv))
  alter @ipsrv[acmag] = 0
  destroy all
end

* V-I converter of the law at both ends and the centre
foreach val 0.2 0.6 1.0
  alter vctl dc = $val
  op
  alter @vpvi[acmag] = 1
  ac dec 20 1 1g
  set vrun = loop_law_{$val}_v.txt
  wrdata $vrun real(v(vio)) imag(v(vio)) real(v(vii)) imag(v(vii))
  alter @vpvi[acmag] = 0
  alter @ipvi[acmag] = 1
  ac dec 20 1 1g
  set irun = loop_law_{$val}_i.txt
  wrdata $irun real(i(vpvi)) imag(i(vpvi))
  alter @ipvi[acmag] = 0
  destroy all
end
.endc
.end
