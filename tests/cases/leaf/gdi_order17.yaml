# The GDI adder in the order that the router probes routed at 17 sites, with at most three signal nets
# passing any gap between columns. The flips are those of least total net span in that order.
netlist: slat_fa_gdi_x1
width: 17
order: [MN1/MP1, MN3/MP3, MN4/MP4, MN6/MP6, MN8/MP8, MN5/MP5, MN7/MP7, MN2/MP2]
flipped: [MN1, MP1, MN3, MP3, MN4, MP4, MN6, MN2, MP2]
