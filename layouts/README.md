# Wire layouts

Each file here is a generated Magic layout of three parallel met1 wires of 0.14 um width, w1, w2 and w3 from the bottom, with a port of its own name at both ends of each wire. `python -m quietline layouts` draws them with Magic and the sky130A technology by running `tcl/wires.tcl` once for each spacing and length, and `python -m quietline wires` extracts them into the wire model.

A file is named `wires_sSPACING_lLENGTH.mag`, the spacing in nanometres and the length in microns.

| spacings in um | lengths in um | used for |
|---|---|---|
| 0.14, 0.2, 0.28, 0.4, 0.56, 0.8, 1.12, 1.6 | 100, 200 | the wire model |
| 0.17, 0.95 | 100, 200 | the check of its interpolation, which never uses them |
