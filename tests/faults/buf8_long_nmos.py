# Deliberate test bug: doubles the channel length of every nfet in the build's copy of the
# extracted sky130_fd_sc_hdll__buf_8 netlist and rebuilds the hdll Liberty from that copy.
# signoff extracts the cell again from the kit layout, so its arcs check must see the
# slower pull-down in the Liberty.
import re
import subprocess
import sys
from pathlib import Path

netlist = Path("build/extracted/sky130_fd_sc_hdll__buf_8.spice")
text = netlist.read_text()


def longer(match):
    return match.group(1) + f"{float(match.group(2)) * 2:g}"


lines, count = [], 0
for line in text.splitlines():
    if "sky130_fd_pr__nfet" in line:
        line, found = re.subn(r"(\bl=)([0-9.eE+-]+)", longer, line)
        count += found
    lines.append(line)
if count == 0:
    sys.exit(f"{netlist}: no nfet channel length found")
netlist.write_text("\n".join(lines) + "\n")
subprocess.run([sys.executable, "-m", "quietline", "sample", "--kit", "hdll", "--keep-netlists"], check=True)
