* amplifier with its bias loop closed

.subckt lna_top RFIN RFOUT VDD VSS IBIAS HI SUPPLY GROUND
xpath RFIN RFOUT VDD VSS IBIAS HIB DET REF PB SUPPLY GROUND lna_path
xcmp DET REF HI HIB VDD VSS PB lna_cmp
.ends lna_top
