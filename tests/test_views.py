# ----------------------------------------------------------------------------
# test_views.py   built views agree and xschem reads the symbols
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess

import klayout.db as kdb
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
DEFAULT_CELLS = sorted(p.stem for p in (ROOT / "params").glob("*.yaml"))
METALS = {"met1", "met2", "met3", "met4", "met5"}
WIRE = 40


# ============================================================================
# Readers
# ============================================================================

def spice_ports(cell):
    text = (BUILD / "spice" / f"{cell}.spice").read_text()
    heads = [line.split() for line in text.splitlines()
             if line.lower().startswith(".subckt")]
    assert len(heads) == 1, text
    assert heads[0][1] == cell
    return heads[0][2:]


def lef_macro(cell):
    """SIZE, PIN names in order with their layers, and OBS layers."""
    lines = [line.split() for line in (BUILD / "lef" / f"{cell}.lef").read_text().splitlines()]
    macro = {"name": None, "size": None, "pins": [], "layers": {}, "obs": None}
    section = None
    for words in lines:
        if not words:
            continue
        if words[0] == "MACRO":
            macro["name"] = words[1]
        elif words[0] == "SIZE":
            macro["size"] = (float(words[1]), float(words[3]))
        elif words[0] == "PIN":
            section = words[1]
            macro["pins"].append(section)
            macro["layers"][section] = set()
        elif words[0] == "OBS":
            section = "OBS"
            macro["obs"] = set()
        elif words[0] == "LAYER" and section == "OBS":
            macro["obs"].add(words[1])
        elif words[0] == "LAYER" and section is not None:
            macro["layers"][section].add(words[1])
        elif words[0] == "END" and len(words) == 1 and section == "OBS":
            section = None
    return macro


def symbol_pins(cell):
    """Pin names in file order with the centre of each pin box."""
    pins = []
    for line in (BUILD / "symbols" / f"{cell}.sym").read_text().splitlines():
        found = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}", line)
        if not found:
            continue
        x0, y0, x1, y1 = (float(value) for value in found.groups()[:4])
        name = re.search(r"\bname=(\S+)", found.group(5)).group(1)
        pins.append((name, (x0 + x1) / 2, (y0 + y1) / 2))
    return pins


# ============================================================================
# Views of the default cells
# ============================================================================

def test_default_cells_have_parameter_sets():
    for cell in DEFAULT_CELLS:
        assert (ROOT / "params" / f"{cell}.yaml").is_file()


@pytest.mark.parametrize("cell", DEFAULT_CELLS)
def test_port_order_agrees(cell):
    ports = spice_ports(cell)
    assert ports
    assert len(set(ports)) == len(ports)
    assert lef_macro(cell)["pins"] == ports
    assert [name for name, _, _ in symbol_pins(cell)] == ports


@pytest.mark.parametrize("cell", DEFAULT_CELLS)
def test_lef_abstract(cell):
    macro = lef_macro(cell)
    assert macro["name"] == cell
    assert macro["size"] is not None
    assert macro["size"][0] > 0 and macro["size"][1] > 0
    for port in spice_ports(cell):
        assert port in macro["layers"], port
        assert macro["layers"][port], port
        assert macro["layers"][port] <= METALS, (port, macro["layers"][port])
    assert macro["obs"], "no OBS layers"


@pytest.mark.parametrize("cell", DEFAULT_CELLS)
def test_gds_top_cell(cell):
    layout = kdb.Layout()
    layout.read(str(BUILD / "gds" / f"{cell}.gds"))
    assert [top.name for top in layout.top_cells()] == [cell]


# ============================================================================
# xschem reads the symbols
# ============================================================================

def schematic(cell, pins):
    """One instance of the cell, a wire off each pin and a label on its end."""
    lines = ["v {xschem version=3.4.5 file_version=1.2}",
             "G {}", "K {}", "V {}", "S {}", "E {}"]
    for name, x, y in pins:
        end = x - WIRE if x < 0 else x + WIRE
        lines.append(f"N {x:g} {y:g} {end:g} {y:g} {{}}")
    lines.append(f"C {{{cell}.sym}} 0 0 0 0 {{name=x1}}")
    for index, (name, x, y) in enumerate(pins):
        end = x - WIRE if x < 0 else x + WIRE
        flip = 0 if x < 0 else 1
        lines.append(f"C {{lab_pin.sym}} {end:g} {y:g} 0 {flip} {{name=p{index} lab=n_{name}}}")
    return "\n".join(lines) + "\n"


def xschem_netlist(cell, folder):
    program = shutil.which("xschem")
    if program is None:
        pytest.fail("xschem is not on PATH")

    # HOME is a new empty folder so no user xschemrc or .xschem is read
    home = folder / "home"
    home.mkdir()
    out = folder / "netlist"
    out.mkdir()
    rcfile = folder / "xschemrc"
    rcfile.write_text(
        "set XSCHEM_LIBRARY_PATH {}\n"
        "append XSCHEM_LIBRARY_PATH ${XSCHEM_SHAREDIR}/xschem_library/devices\n"
        f"append XSCHEM_LIBRARY_PATH :{BUILD / 'symbols'}\n")
    top = folder / f"{cell}_top.sch"
    top.write_text(schematic(cell, symbol_pins(cell)))

    result = subprocess.run(
        [program, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
         "-o", str(out), "--netlist_filename", f"{cell}_top.spice", str(top)],
        cwd=folder, env=dict(os.environ, HOME=str(home)),
        capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = out / f"{cell}_top.spice"
    assert netlist.is_file(), result.stdout + result.stderr
    return netlist.read_text()


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    made = {}

    def netlist(cell):
        if cell not in made:
            made[cell] = xschem_netlist(cell, tmp_path_factory.mktemp(cell))
        return made[cell]

    return netlist


@pytest.mark.parametrize("cell", DEFAULT_CELLS)
def test_xschem_instance(netlists, cell):
    text = netlists(cell)
    nets = " ".join(f"n_{port}" for port in spice_ports(cell))
    assert f"x1 {nets} {cell}" in text.splitlines(), text


@pytest.mark.parametrize("cell", DEFAULT_CELLS)
def test_xschem_defines_no_subcircuit(netlists, cell):
    text = netlists(cell)
    heads = [line for line in text.splitlines() if line.lower().startswith(f".subckt {cell} ")]
    assert heads == [], text
