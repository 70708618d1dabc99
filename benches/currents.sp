* Kadlim supply current by block testbench
.include ../spice/kadlim_bias.spice
.include ../spice/kadlim_rect_input.spice
.include ../spice/kadlim_stage.spice
.include ../spice/kadlim_ota.spice
.include ../spice/kadlim_ocl.spice
.include ../spice/kadlim_slice.spice
.include ../spice/kadlim_rssi.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
.param iref_ptat=1
vmiref vdd vdd_iref 0
biref vdd_iref iref i = 2u*(1 + {iref_ptat}*((temper+273.15)/300.15 - 1))

* METERED CHAIN
* kadlim_top's blocks and nets, each block on its own supply pin behind a 0 V source
vmbias vdd vdd_bias 0
vmrect0 vdd vdd_rect0 0
vms1 vdd vdd_s1 0
vms2 vdd vdd_s2 0
vms3 vdd vdd_s3 0
vms4 vdd vdd_s4 0
vms5 vdd vdd_s5 0
vms6 vdd vdd_s6 0
vms7 vdd vdd_s7 0
vmota vdd vdd_ota 0
vmocl vdd vdd_ocl 0
vmrssi vdd vdd_rssi 0
xbias vdd_bias 0 iref vbn vbnc vbpc vcm vbo senseref vbp kadlim_bias
xrect0 vdd_rect0 0 inp inn vcm isum vbn vbnc kadlim_rect_input
xs1 vdd_s1 0 inp inn o1p o1n f1p f1n isum vcm vbn vbnc vbpc senseref vbp kadlim_stage
xs2 vdd_s2 0 o1p o1n o2p o2n f2p f2n isum vcm vbn vbnc vbpc senseref vbp kadlim_stage
xs3 vdd_s3 0 o2p o2n o3p o3n f3p f3n isum vcm vbn vbnc vbpc senseref vbp kadlim_stage
xs4 vdd_s4 0 o3p o3n o4p o4n f4p f4n isum vcm vbn vbnc vbpc senseref vbp kadlim_stage
xs5 vdd_s5 0 o4p o4n o5p o5n f5p f5n isum vcm vbn vbnc vbpc senseref vbp kadlim_stage
xs6 vdd_s6 0 o5p o5n o6p o6n f6p f6n isum vcm vbn vbnc vbpc senseref vbp kadlim_stage
xs7 vdd_s7 0 o6p o6n outp outn f7p f7n isum vcm vbn vbnc vbpc senseref vbp kadlim_stage
xota vdd_ota 0 outp outn ctrl vcm vbo vbn kadlim_ota
xocl vdd_ocl 0 ctrl f1p f1n vcm vbn kadlim_ocl
* the slice on the inverters' rail, metered apart
vlogic vlogic 0 {vlogic}
vmslice vlogic vlogic_slice 0
xslice vlogic_slice 0 outp outn dinp dinn vbn kadlim_slice
xrssi vdd_rssi 0 isum rssi vbn vbnc kadlim_rssi

* SOURCE
* no input, both sides held at vcm through the source resistors
rsp vcm inp 10k
rsn vcm inn 10k

* LOAD
vload vload 0 {vlogic}
xloadp dinp 0 0 vload vload demodp sky130_fd_sc_hd__inv_1
xloadn dinn 0 0 vload vload demodn sky130_fd_sc_hd__inv_1

.control
set num_threads=1
op
let bias_ua = 1e6*i(vmbias)
let iref_ua = 1e6*i(vmiref)
let rect_input_ua = 1e6*i(vmrect0)
let stage1_ua = 1e6*i(vms1)
let stage2_ua = 1e6*i(vms2)
let stage3_ua = 1e6*i(vms3)
let stage4_ua = 1e6*i(vms4)
let stage5_ua = 1e6*i(vms5)
let stage6_ua = 1e6*i(vms6)
let stage7_ua = 1e6*i(vms7)
let ota_ua = 1e6*i(vmota)
let ocl_ua = 1e6*i(vmocl)
let slice_ua = 1e6*i(vmslice)
let rssi_ua = 1e6*i(vmrssi)
let supply_ua = -1e6*(i(vdd) + i(vlogic))
let supply_v = v(vdd)
echo "bias_ua = $&bias_ua"
echo "iref_ua = $&iref_ua"
echo "rect_input_ua = $&rect_input_ua"
echo "stage1_ua = $&stage1_ua"
echo "stage2_ua = $&stage2_ua"
echo "stage3_ua = $&stage3_ua"
echo "stage4_ua = $&stage4_ua"
echo "stage5_ua = $&stage5_ua"
echo "stage6_ua = $&stage6_ua"
echo "stage7_ua = $&stage7_ua"
echo "ota_ua = $&ota_ua"
echo "ocl_ua = $&ocl_ua"
echo "slice_ua = $&slice_ua"
echo "rssi_ua = $&rssi_ua"
echo "supply_ua = $&supply_ua"
echo "supply_v = $&supply_v"
.endc
.end
