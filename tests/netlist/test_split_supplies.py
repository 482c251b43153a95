# ------------------------------------------------------------------------------
# test_split_supplies.py     gadvin_core with one supply port a block
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts/split_supplies.py"
CORE   = ROOT / "spice/gadvin_core.spice"

PORTS = ["VDD_GROUPA", "VDD_GROUPB", "VDD_START", "VDD_STOP", "VDD_RESET", "VDD_LOGIC"]


def split(tmp_path, text):
    source = tmp_path / "gadvin_core.spice"
    source.write_text(text)
    output = tmp_path / "gadvin_core_supplies.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), "-o", str(output)],
                            capture_output=True, text=True)
    return result, output


def instances(text):
    """Logical lines of the first subcircuit, continuations joined."""
    body = text[re.search(r"(?m)^\.subckt", text).start():]
    return [line.split() for line in re.sub(r"\n\+", " ", body).splitlines()
            if line.strip() and not line.startswith("*")]


def test_core(tmp_path):
    result, output = split(tmp_path, CORE.read_text())
    assert result.returncode == 0, result.stderr
    core, supplies = instances(CORE.read_text()), instances(output.read_text())

    assert supplies[0][1] == "gadvin_core_supplies"
    assert supplies[0][2:] == core[0][2:-2] + PORTS + ["VSS"]

    supply = {words[0]: [word for word in words if word.startswith("VDD")]
              for words in supplies[1:-1]}
    assert supply["xgroupa"] == ["VDD_GROUPA"] and supply["xgroupb"] == ["VDD_GROUPB"]
    assert supply["xstartbuf"] == ["VDD_START"] and supply["xstopbuf"] == ["VDD_STOP"]
    assert supply["xspare1"] == supply["xspare4"] == ["VDD_STOP"]
    assert supply["xreset"] == ["VDD_RESET"]
    assert supply["xparity"] == supply["xflops"] == supply["xbinary"] == ["VDD_LOGIC"]

    # the same wiring once every port is VDD again
    for before, after in zip(core[1:-1], supplies[1:-1]):
        assert before == [re.sub(r"^VDD_\w+$", "VDD", word) for word in after]


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace(".ends", "xextra done extra VDD VSS sg13g2_inv_1\n.ends"),
     ["xextra"]),
    (lambda text: text.replace("clkb rb rstb rl VDD VSS", "clkb rb rstb rl VSS VSS"),
     ["xreset", "VDD"]),
    (lambda text: re.sub(r"(?m)^xstopbuf.*\n", "", text), ["xstopbuf"]),
    (lambda text: text.replace(".subckt gadvin_core", ".subckt gadvin_macro"), ["gadvin_core"]),
])
def test_refused(tmp_path, edit, words):
    result, output = split(tmp_path, edit(CORE.read_text()))
    assert result.returncode != 0 and not output.exists()
    for word in words:
        assert word in result.stderr
