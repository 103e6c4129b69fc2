* amplifier with its bias loop and overload state closed

.subckt lna_top RFIN RFOUT VDD VSS IBIAS HI OVL GIN GROUND
xpath RFIN RFOUT VDD VSS IBIAS HIB OVL OVLB DET REF IDET IREF PB GIN GROUND lna_path
xcmp DET REF UP UPB VDD VSS PB lna_cmp
xcmp_input IDET IREF OVER OVERB VDD VSS PB lna_cmp
xctl UP OVER HI HIB OVL OVLB VDD VSS lna_ctl
.ends lna_top
