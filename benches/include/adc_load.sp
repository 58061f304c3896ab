* Host ADC input: a transmission gate onto 1 pF that starts each read at
* 0.9 V. SAMPLE high tracks VOUT; its falling edge is the ADC's sampling
* instant. While SAMPLE is low the capacitor is reset to 0.9 V.
.subckt adc_load VOUT SAMPLE VADC VDD VSS
xinv SAMPLE VSS VSS VDD VDD sample_b sky130_fd_sc_hd__inv_2
* input switch
XMN VOUT SAMPLE VADC VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP VOUT sample_b VADC VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1 pF sampling capacitor, (22.2 + 0.15)^2 um2 at 2 fF/um2
XC VADC VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* reset to 0.9 V between samples
XMRN VADC sample_b vreset VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRP VADC SAMPLE vreset VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vreset vreset VSS 0.9
.ends adc_load
