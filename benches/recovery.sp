Gain-step recovery of the Verilog-A model: 10 mV of mixer offset and a 1 MHz tone, vctrl stepped between its ends
.include model_params.spice

Vcm vcmo 0 {vdd - 0.4}
Vsp srcp vcmo dc 5m ac 0.5 sin(5m 0.75m 1meg)
Vsn srcn vcmo dc -5m ac 0.5 180 sin(-5m -0.75m 1meg)
Rsp srcp inp 500
Rsn srcn inn 500
* the dc value serves the AC analysis that sizes the tone; the transient starts from the pwl's 0.2 V
Vctl vctrl 0 dc 1.0 pwl(0 0.2 1m 0.2 1.001m 1.0 4m 1.0 4.001m 0.2)
Nvga inp inn outp outn vctrl vcmo vga_fitted
Xload outp outn 0 vga_load

.control
set num_threads=1
pre_osdi vga.osdi

* tone for 300 mVpp at the output at maximum gain
ac lin 1 1meg 1meg
let amp = 0.075 / mag(v(outp) - v(outn))
let ampn = -amp
alter @vsp[sin] = [ 5m $&amp 1meg ]
alter @vsn[sin] = [ -5m $&ampn 1meg ]
let tone_mvpp = 4000 * amp
echo "recovery tone_input_mvpp $&tone_mvpp"

* steps on whole tone periods, 50 points a period
save outp outn vctrl
tran 20n 7m 0 20n
let vout = v(outp) - v(outn)
let vcontrol = v(vctrl)
linearize vout vcontrol
wrdata recovery.txt vout vcontrol
.endc
.end
