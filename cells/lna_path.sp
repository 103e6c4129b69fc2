* lna_path rf path: coils on the board, on-chip parts, core and collector detector

* The load coil runs from the board's feed node, which the IP feeds through its pin LF and a board
* capacitor bypasses, to the collector. The degeneration coil returns to the board's ground through a pin
* of its own, so neither shares the bond of VDD or VSS. GROUND is that board node. Each coil's value takes
* in the bond of its pins.
.subckt lna_path RFIN RFOUT VDD VSS IBIAS HIB OVL OVLB DET REF PB GROUND

* board coils
xl_gate feed B coil l=16n ; resonates cblk in series with cin
xle E GROUND coil l=1n ; sets gm le / cin between the states
xl_load board_feed C coil l=12n ; shunt arm of the l-match, centres s22 on 860 MHz with cout and the load switch
xl_feed LF board_feed coil l=1.5n ; bond and trace of the feed pin and the bypass capacitor's own inductance
xc_feed board_feed GROUND board_capacitor c=1n ; bypass of the feed, resonant with its inductance near 130 MHz

xrf RFIN feed B E C RFOUT LF VDD VSS HIB OVL OVLB lna_rf
xcore B E C VDD VSS IBIAS HIB PB lna_core
xdet C DET REF VDD VSS PB lna_det

* wire loads
xcw_rfin RFIN VSS cparasitic c=30f
xcw_feed feed VSS cparasitic c=10f
xcw_rfout RFOUT VSS cparasitic c=30f
xcw_c C VSS cparasitic c=20f
xcw_lf LF VSS cparasitic c=20f

.ends lna_path
