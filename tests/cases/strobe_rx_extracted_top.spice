* a top netlist that includes the extraction, as signoff writes one
.subckt other a b
C1 a b 5p
.ends other
.include strobe_rx_extracted_cell.spice
