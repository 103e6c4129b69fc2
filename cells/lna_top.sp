* amplifier with its bias loop and overload state closed

.subckt lna_top RFIN RFOUT VDD VSS IBIAS HI OVL GIN GROUND
xpath RFIN RFOUT VDD VSS IBIAS HIB OVL OVLB DET REF PB GROUND lna_path

* The input detector holds to its own ground pin GIN, because the bonded VSS carries part of the
* input's amplitude.
xind RFIN IDET IREF VDD GIN PB lna_ind

xcmp DET REF UP UPB VDD VSS PB lna_cmp
xcmp_input IDET IREF OVER OVERB VDD VSS PB lna_cmp
xctl UP OVER HI HIB OVL OVLB VDD VSS lna_ctl
.ends lna_top
