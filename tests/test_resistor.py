# ---------------------------------------------------------------------------
# test_resistor.py  body TC of the simulated res_xhigh_po
# ---------------------------------------------------------------------------

import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# body coefficients of the kit's model card at its nominal 2000 Ohm/sq
TC1 = -1.47e-3 - 5e-7 * 2000.0
TC2 = 2.7e-6

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None or not KIT.is_dir(),
                                reason="ngspice or the kit is not installed")


def make_models():
    spec = importlib.util.spec_from_file_location("make_models", ROOT / "scripts/make_models.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def resistances(tmp_path_factory):
    folder = tmp_path_factory.mktemp("resistor")
    models = make_models()
    (folder / "corrected.spice").write_text(models.corrected_model(KIT))
    deck = f"""* body TC of res_xhigh_po
.lib {KIT}/sky130.lib.spice tt
.include corrected.spice
vkit kit 0 0.1
xkit kit 0 0 sky130_fd_pr__res_xhigh_po w=2.85 l=61
vfix fix 0 0.1
xfix fix 0 0 {models.CORRECTED} w=2.85 l=61
.control
set num_threads=1
foreach temp -40 27 105
option temp=$temp
op
print 0.1/(-i(vkit)) 0.1/(-i(vfix))
end
.endc
.end
"""
    (folder / "resistor.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "resistor.sp"], cwd=folder, capture_output=True, text=True)
    kit = [float(line.split("=")[1]) for line in done.stdout.splitlines()
           if line.startswith("0.1/(-i(vkit))")]
    fixed = [float(line.split("=")[1]) for line in done.stdout.splitlines()
             if line.startswith("0.1/(-i(vfix))")]
    assert done.returncode == 0 and len(kit) == len(fixed) == 3, done.stdout + done.stderr
    return dict(zip((-40, 27, 105), kit)), dict(zip((-40, 27, 105), fixed))


def test_corrected_follows_the_kit_coefficients(resistances):
    _, fixed = resistances
    for temp in (-40, 105):
        delta = temp - 27
        assert fixed[temp] == pytest.approx(fixed[27] * (1 + TC1 * delta + TC2 * delta**2), rel=2e-3)


def test_kit_device_is_flat_in_ngspice(resistances):
    # if ngspice ever applies the body TC itself, this shows it
    kit, fixed = resistances
    assert kit[-40] == pytest.approx(kit[27], rel=1e-3)
    assert kit[105] == pytest.approx(kit[27], rel=1e-3)
    assert fixed[27] == pytest.approx(kit[27], rel=1e-4)


def test_correction_refuses_another_body(tmp_path):
    kit = tmp_path / "kit"
    (kit / "continuous").mkdir(parents=True)
    (kit / "continuous/models_resistors.spice").write_text(
        ".subckt sky130_fd_pr__res_xhigh_po r0 r1 sub\nrbody r0 r1 1k\n.ends sky130_fd_pr__res_xhigh_po\n")
    with pytest.raises(SystemExit, match="has changed"):
        make_models().corrected_model(kit)


def test_extraction_takes_the_width_of_each_fixed_cell():
    text = ("X0 A r1 VSS sky130_fd_pr__res_xhigh_po_2p85 l=61\n"
            "X1 r1 B VSS sky130_fd_pr__res_xhigh_po_0p69 l=63.4\n"
            "X2 B VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    out = make_models().renamed_extraction(text).splitlines()
    assert out[0] == "X0 A r1 VSS tanrota_res_xhigh_po_tc w=2.85 l=61"
    assert out[1] == "X1 r1 B VSS tanrota_res_xhigh_po_tc w=0.69 l=63.4"
    assert out[2] == "X2 B VSS sky130_fd_pr__nfet_01v8 w=1 l=1"


def test_extraction_refuses_a_resistor_of_unknown_width():
    with pytest.raises(SystemExit, match="unknown width"):
        make_models().renamed_extraction("X0 A B VSS sky130_fd_pr__res_xhigh_po_wide l=10\n")
