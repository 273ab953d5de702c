"""NPC over the poly contacts of the drawn core (the kit's licon.15: 0.1 um beyond each contact).

signoff's DRC of lahm_core does not report this rule, so these tests draw the core with
layout/lahm_core.py and read the drawing with KLayout's own enclosure check.
"""

import os
import shutil
import subprocess

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VENV_PYTHON = os.path.join(ROOT, "build", "venv", "bin", "python")
PLANTED = os.path.join(ROOT, "tests", "faults", "npc_pcell_only.patch")
ENCLOSURE = 0.1
POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)


def draw(layout_folder, gds):
    """Draws the core with layout_folder/lahm_core.py into gds."""
    if not os.path.isfile(VENV_PYTHON):
        pytest.fail(f"{VENV_PYTHON} is missing: make layout-venv builds it")
    result = subprocess.run([VENV_PYTHON, os.path.join(layout_folder, "lahm_core.py"), gds],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    return gds


def short_contacts(gds):
    """Poly contacts, those outside NPC, and edge pairs where NPC reaches less than ENCLOSURE."""
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    contacts = region(LICON) & region(POLY)
    npc = region(NPC)
    short = npc.enclosing_check(contacts, round(ENCLOSURE / layout.dbu))
    return contacts.count(), (contacts - npc).count(), short.count()


def test_every_poly_contact_has_its_npc_enclosure(tmp_path):
    gds = draw(os.path.join(ROOT, "layout"), str(tmp_path / "lahm_core.gds"))
    contacts, outside, short = short_contacts(gds)
    assert contacts > 0
    assert (outside, short) == (0, 0)


def test_planted_pcell_npc_alone_is_caught(tmp_path):
    shutil.copytree(os.path.join(ROOT, "layout"), tmp_path / "layout")
    with open(PLANTED) as patch:
        result = subprocess.run(["patch", "-p1", "--quiet"], stdin=patch, cwd=tmp_path,
                                capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    contacts, outside, short = short_contacts(draw(str(tmp_path / "layout"), str(tmp_path / "lahm_core.gds")))
    assert contacts > 0
    assert short > 0
