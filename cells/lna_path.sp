* lna_path rf path: coils on the board, on-chip parts, core and detector

* The load coil returns to the board's supply and the degeneration coil to the board's ground, each
* through pins of its own, so neither shares the bond of VDD or VSS. SUPPLY and GROUND are those board
* nodes. Each coil's value takes in the bond of its pins.
.subckt lna_path RFIN RFOUT VDD VSS IBIAS HIB DET REF PB SUPPLY GROUND

* board coils
xl_gate feed B coil l=16n ; resonates cblk in series with cin
xle E GROUND coil l=1n ; sets gm le / cin between the states
xl_load SUPPLY C coil l=16n ; shunt arm of the l-match, centres s22 on 860 MHz with cout

xrf RFIN feed C RFOUT VDD VSS HIB lna_rf
xcore B E C VDD VSS IBIAS HIB PB lna_core
xdet C DET REF VDD VSS PB lna_det

* wire loads
xcw_rfin RFIN VSS cparasitic c=30f
xcw_feed feed VSS cparasitic c=10f
xcw_rfout RFOUT VSS cparasitic c=30f
xcw_c C VSS cparasitic c=20f

.ends lna_path
