* bias.sp placeholder
.subckt bias bias_en ibias vbn vbp iduty VDD VSS
r1 VDD ibias 10k
.ends
