# Extracts the layout named by the caller's variable name from the current folder: first with
# resistance, for NAME.res.ext, then plainly, for the ground and coupling capacitances of NAME.ext.
# The resistance pass names the substrate after a well node, so its .ext is not used.
magic::load $name
extract do resistance
extract all
extract no resistance
extract all
quit -noprompt
