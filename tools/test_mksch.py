# ----------------------------------------------------------------------
# test_mksch.py : schematic generator against xschem netlists
# ----------------------------------------------------------------------

import os
import shlex
import shutil
import subprocess
import sys

import pytest

ROOT     = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MKSCH    = os.path.join(ROOT, "tools", "mksch.py")
EXAMPLE  = os.path.join(ROOT, "tests", "cases", "mksch_example.cir")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK      = os.environ.get("PDK", "sky130A")
XSCHEMRC = os.path.join(PDK_ROOT, PDK, "libs.tech", "xschem", "xschemrc")
MOS_AREA = ("ad", "as", "pd", "ps")

needs_xschem = pytest.mark.skipif(
    shutil.which("xschem") is None or not os.path.isfile(XSCHEMRC),
    reason="xschem or the sky130 xschemrc is not installed")

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------


def read_cir(path):
    ports, devices = None, {}
    with open(path) as handle:
        for line in handle:
            tokens = line.partition(";")[0].split()
            if not tokens or tokens[0].startswith("*"):
                continue
            if tokens[0].lower() == ".subckt":
                ports = tokens[2:]
            elif not tokens[0].startswith("."):
                devices[tokens[0]] = split_element(tokens)
    return ports, devices


def read_netlist(path):
    lines = []
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)

    header = [line for line in lines if line.startswith(".subckt ")]
    assert len(header) == 1, f"expected one .subckt line in {path}"
    devices = {}
    for line in lines:
        if line and line[0].isalpha():
            tokens = shlex.split(line)
            devices[tokens[0]] = split_element(tokens)
    return header[0].split()[2:], devices


def split_element(tokens):
    # element: (nodes, model, parameters with lower-case keys)
    if tokens[0][0] in "Cc":
        return tokens[1:3], None, {"value": tokens[3]}
    position = next(index for index, token in enumerate(tokens)
                    if token.startswith("sky130_fd_pr__"))
    params = dict(token.split("=", 1) for token in tokens[position + 1:])
    params = {key.lower(): value for key, value in params.items()}
    return tokens[1:position], tokens[position], params


def mksch(cir, sch):
    return subprocess.run([sys.executable, MKSCH, str(cir), "-o", str(sch)],
                          capture_output=True, text=True)


def netlist(sch, folder, home, lvs_ignore=False):
    os.makedirs(os.path.join(home, ".xschem"), exist_ok=True)
    settings = "set top_is_subckt 1; set undo_type memory; " \
               "set bespice_listen_port {}"
    if lvs_ignore:
        settings += "; set lvs_ignore 1"
    environment = dict(os.environ, HOME=str(home))
    result = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", XSCHEMRC,
         "--tcl", settings, "-o", str(folder), str(sch)],
        capture_output=True, text=True, env=environment)
    name = os.path.splitext(os.path.basename(sch))[0]
    path = os.path.join(folder, name + ".spice")
    assert result.returncode == 0, result.stdout + result.stderr
    assert os.path.isfile(path), result.stdout + result.stderr
    return path


@pytest.fixture(scope="module")
def example(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mksch")
    sch = folder / "mksch_example.sch"
    result = mksch(EXAMPLE, sch)
    assert result.returncode == 0, result.stderr
    return folder, sch


# ----------------------------------------------------------------------
# Netlist against the description
# ----------------------------------------------------------------------


@needs_xschem
def test_connectivity(example):
    folder, sch = example
    ports, expected = read_cir(EXAMPLE)
    netlist_ports, devices = read_netlist(
        netlist(sch, folder / "normal", folder / "home"))

    assert netlist_ports == ports
    assert sorted(devices) == sorted(expected)
    for name, (nodes, model, params) in expected.items():
        got_nodes, got_model, got_params = devices[name]
        assert got_nodes == nodes, name
        assert got_model == model, name
        for key, value in params.items():
            assert got_params.get(key) == value, f"{name} {key}"


@needs_xschem
def test_junction_areas(example):
    folder, sch = example
    _, devices = read_netlist(netlist(sch, folder / "areas", folder / "home"))
    mos = [name for name, (_, model, _) in devices.items()
           if model and "fet_" in model]
    assert mos
    for name in mos:
        params = devices[name][2]
        assert all(params.get(key) for key in MOS_AREA), name


@needs_xschem
def test_wire_load(example):
    folder, sch = example
    _, normal = read_netlist(netlist(sch, folder / "wire", folder / "home"))
    _, lvs = read_netlist(netlist(sch, folder / "lvs", folder / "home",
                                  lvs_ignore=True))
    assert normal["CW1"] == (["X1", "VSS"], None, {"value": "20f"})
    assert "CW1" not in lvs
    assert "XMP1" in lvs


@needs_xschem
def test_repeatable(example, tmp_path):
    _, sch = example
    again = tmp_path / "mksch_example.sch"
    assert mksch(EXAMPLE, again).returncode == 0
    assert again.read_bytes() == sch.read_bytes()


# ----------------------------------------------------------------------
# Rejected input
# ----------------------------------------------------------------------


def test_unknown_model(tmp_path):
    cir = tmp_path / "bad.cir"
    cir.write_text(".subckt bad D G S B\n"
                   "XM1 D G S B sky130_fd_pr__nfet_01v8_ulvt L=1 W=1 nf=1\n"
                   ".ends\n")
    sch = tmp_path / "bad.sch"
    result = mksch(cir, sch)
    assert result.returncode != 0
    assert "bad.cir:2: unknown model sky130_fd_pr__nfet_01v8_ulvt" \
        in result.stderr
    assert not sch.exists()


def test_diode_in_metres(tmp_path):
    cir = tmp_path / "junction.cir"
    cir.write_text(".subckt junction A C\n"
                   "XD1 A C sky130_fd_pr__diode_pw2nd_05v5 area=120e-12 "
                   "perim=44e-6\n"
                   ".ends\n")
    result = mksch(cir, tmp_path / "junction.sch")
    assert result.returncode != 0
    assert "area in um2" in result.stderr
