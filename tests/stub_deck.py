"""ngspice runs of a testbench's control lines on ideal waveforms, shared by the deck tests."""

import re
import subprocess


def pwl(points):
    return "pwl(" + " ".join("%.12g %.12g" % point for point in points) + ")"


def run_stub(path, lines, names, ended=None):
    """Write the deck, run ngspice on it, and return its exit code and the named figures it echoed.

    ended is a pattern whose one group is the time at which the run ended, kept as t_end."""
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    figures = {}
    for name in names:
        match = re.search(r"^%s\s*=\s*(\S+)" % name, output, re.M)
        if match:
            figures[name] = float(match.group(1))
    if ended:
        match = re.search(ended, output)
        if match:
            figures["t_end"] = float(match.group(1))
    print(output[-600:])
    return result.returncode, figures
