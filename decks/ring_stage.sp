* @title@
.include "@header@"
.include "@netlist@"

* Real previous stage and real next stage
@real_chain@
* Driver waveform and real next stage
@waveform_chain@
* Real previous stage and the written capacitance of each output edge
@rise_chain@
crise rise_out 0 @rise_capacitance@
@fall_chain@
cfall fall_out 0 @fall_capacitance@

vvpwr vpwr 0 @vpwr@
vvgnd vgnd 0 @vgnd@
vvpb vpb 0 @vpb@
vvnb vnb 0 @vnb@
vsource source 0 pwl(@source@)
vwaveform waveform_in 0 pwl(@waveform@)

.options method=gear
.control
echo "jetrim point 0"
tran @step@ @stop@ 0 @step@

* Check that every output settled after each edge
meas tran real_first find v(real_out) at=@t2@
meas tran real_second find v(real_out) at=@tend@
meas tran waveform_first find v(waveform_out) at=@t2@
meas tran waveform_second find v(waveform_out) at=@tend@
meas tran rise_first find v(rise_out) at=@t2@
meas tran rise_second find v(rise_out) at=@tend@
meas tran fall_first find v(fall_out) at=@t2@
meas tran fall_second find v(fall_out) at=@tend@

* Measure the stage's delays, the input falling first
meas tran real_rise trig v(real_in) val=@input_fall@ fall=1 targ v(real_out) val=@output_rise@ rise=1
meas tran real_fall trig v(real_in) val=@input_rise@ rise=1 targ v(real_out) val=@output_fall@ fall=1
meas tran waveform_rise trig v(waveform_in) val=@input_fall@ fall=1 targ v(waveform_out) val=@output_rise@ rise=1
meas tran waveform_fall trig v(waveform_in) val=@input_rise@ rise=1 targ v(waveform_out) val=@output_fall@ fall=1
meas tran capacitance_rise trig v(rise_in) val=@input_fall@ fall=1 targ v(rise_out) val=@output_rise@ rise=1
meas tran capacitance_fall trig v(fall_in) val=@input_rise@ rise=1 targ v(fall_out) val=@output_fall@ fall=1

* Measure the slews that reach the stage
meas tran real_input_rise trig v(real_in) val=@lower_rise@ rise=1 targ v(real_in) val=@upper_rise@ rise=1
meas tran real_input_fall trig v(real_in) val=@upper_fall@ fall=1 targ v(real_in) val=@lower_fall@ fall=1
meas tran waveform_input_rise trig v(waveform_in) val=@lower_rise@ rise=1 targ v(waveform_in) val=@upper_rise@ rise=1
meas tran waveform_input_fall trig v(waveform_in) val=@upper_fall@ fall=1 targ v(waveform_in) val=@lower_fall@ fall=1

echo "point 0 real_rise=$&real_rise real_fall=$&real_fall waveform_rise=$&waveform_rise waveform_fall=$&waveform_fall capacitance_rise=$&capacitance_rise capacitance_fall=$&capacitance_fall real_input_rise=$&real_input_rise real_input_fall=$&real_input_fall waveform_input_rise=$&waveform_input_rise waveform_input_fall=$&waveform_input_fall real_first=$&real_first real_second=$&real_second waveform_first=$&waveform_first waveform_second=$&waveform_second rise_first=$&rise_first rise_second=$&rise_second fall_first=$&fall_first fall_second=$&fall_second" >> results.txt
quit
.endc
.end
