dibber-sar one conversion of zero input

* converter, controller and clocks
.include converter.inc
.include ../spice/sar_adc.spice
.include ../spice/sar_dac.spice
.include ../spice/sar_comparator.spice

* zero differential input at the common mode
.param vcm=0.55 rsource=200
vinp_src vinp_source 0 {vcm}
vinn_src vinn_source 0 {vcm}
rinp vinp_source vinp {rsource}
rinn vinn_source vinn {rsource}

* analysis
.tran 0.5n {frame_start + frame_period + 10n}

.control
save v(vdd) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
run
rusage time

* read the code just after valid rises
meas tran supply find v(vdd) at=1n
meas tran valid_at when v(valid)=0.6 rise=1
let tread = valid_at + 5n
meas tran bit0 find v(code0) at=$&tread
meas tran bit1 find v(code1) at=$&tread
meas tran bit2 find v(code2) at=$&tread
meas tran bit3 find v(code3) at=$&tread
meas tran bit4 find v(code4) at=$&tread
meas tran bit5 find v(code5) at=$&tread
meas tran bit6 find v(code6) at=$&tread
meas tran bit7 find v(code7) at=$&tread
meas tran bit8 find v(code8) at=$&tread
meas tran bit9 find v(code9) at=$&tread
let zero_code = 1*(bit0 gt supply/2) + 2*(bit1 gt supply/2) + 4*(bit2 gt supply/2) + 8*(bit3 gt supply/2) + 16*(bit4 gt supply/2) + 32*(bit5 gt supply/2) + 64*(bit6 gt supply/2) + 128*(bit7 gt supply/2) + 256*(bit8 gt supply/2) + 512*(bit9 gt supply/2)
print zero_code

* stop here, because batch mode would run the analysis again
quit
.endc

.end
