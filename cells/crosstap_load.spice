.subckt crosstap_load outp outn vldp vldn vss
* Six segments of 1.5 kohm a side, each 4.2 squares long, so the 115 ohm head of a segment is 7.7%
* of it. Fewer, shorter segments keep the poly's own capacitance on each output near 13 fF.

* OUTP SIDE
Xrp0 vldp outp vss sky130_fd_pr__res_high_po_2p85 l=11.91 ; 0.40 mA, 0.141 mA/um at code 31
Xrp1 vldp outp vss sky130_fd_pr__res_high_po_2p85 l=11.91
Xrp2 vldp outp vss sky130_fd_pr__res_high_po_2p85 l=11.91
Xrp3 vldp outp vss sky130_fd_pr__res_high_po_2p85 l=11.91
Xrp4 vldp outp vss sky130_fd_pr__res_high_po_2p85 l=11.91
Xrp5 vldp outp vss sky130_fd_pr__res_high_po_2p85 l=11.91

* OUTN SIDE
Xrn0 vldn outn vss sky130_fd_pr__res_high_po_2p85 l=11.91 ; 0.40 mA, 0.141 mA/um at code 31
Xrn1 vldn outn vss sky130_fd_pr__res_high_po_2p85 l=11.91
Xrn2 vldn outn vss sky130_fd_pr__res_high_po_2p85 l=11.91
Xrn3 vldn outn vss sky130_fd_pr__res_high_po_2p85 l=11.91
Xrn4 vldn outn vss sky130_fd_pr__res_high_po_2p85 l=11.91
Xrn5 vldn outn vss sky130_fd_pr__res_high_po_2p85 l=11.91
.ends crosstap_load
