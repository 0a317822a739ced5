#-----------------------------------------------------------------
# spice_figures.py  runs a test deck, returns its printed figures
#-----------------------------------------------------------------
import re
import shutil
import subprocess


def figures(tmp_path, title, sources, tran, control, timeout=120):
    """Runs the control lines after one transient, returns name = value lines."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the path"
    deck = tmp_path / "deck.sp"
    deck.write_text(f"{title}\n{sources}\n.control\n{tran}\n{control}\n.endc\n.end\n")
    result = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=timeout)
    assert result.returncode == 0, f"ngspice ended with {result.returncode}: {result.stderr[-2000:]}"
    found = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"\s*(\w+) = ([-+0-9.eE]+)\s*", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found
