# Tests of the xschem symbol

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SYMBOL = ROOT / "xschem" / "hatba.sym"
SCHEMATIC = ROOT / "tests" / "cases" / "hatba_symbol.sch"
CELL = ROOT / "cells" / "hatba.spice"
CELLS = ROOT / "cells"


# spice reading

def statements(path):
    lines = []
    for line in path.read_text().splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line:
            lines.append(line)
    return lines


def definitions(path, seen=None):
    seen = set() if seen is None else seen
    subckts, missing = {}, []
    path = path.resolve()
    if path in seen:
        return subckts, missing
    seen.add(path)
    name = None
    for line in statements(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword in (".include", ".inc"):
            target = Path(line.split(None, 1)[1].strip().strip("\"'"))
            if not target.is_absolute():
                target = path.parent / target
            if not target.is_file():
                missing.append(str(target))
                continue
            inner, lost = definitions(target, seen)
            subckts.update(inner)
            missing += lost
        elif keyword == ".subckt":
            name = words[1].lower()
            subckts[name] = {"ports": [word.lower() for word in words[2:] if "=" not in word], "body": []}
        elif keyword == ".ends":
            name = None
        elif name and not keyword.startswith(("*", ".")):
            subckts[name]["body"].append(line)
    return subckts, missing


def cell_ports():
    subckts, missing = definitions(CELL)
    assert not missing, f"cells/hatba.spice includes missing files: {missing}"
    assert "hatba" in subckts, "cells/hatba.spice has no .subckt hatba"
    return subckts["hatba"]["ports"]


# netlisting in batch

def require_xschem():
    if shutil.which("xschem") is None:
        pytest.fail("xschem is missing; the symbol test netlists a schematic with it in batch, "
                    "so install xschem and put it on PATH")


def netlist(folder, symbols):
    require_xschem()
    folder.mkdir(parents=True, exist_ok=True)
    rcfile = folder / "xschemrc"
    rcfile.write_text("set XSCHEM_LIBRARY_PATH {}\n"
                      "append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices\n"
                      f"append XSCHEM_LIBRARY_PATH :{symbols}\n")
    command = ["xschem", "-q", "-n", "-s", "-x", "--no_x", "--rcfile", str(rcfile),
               "-o", str(folder), str(SCHEMATIC)]
    print("running", " ".join(command))
    # xschem returned 10 on good runs here, so the netlist is judged and not the exit status
    run = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
    deck = folder / "hatba_symbol.spice"
    assert deck.is_file(), (f"xschem wrote no netlist (status {run.returncode})\n"
                            f"{run.stdout}\n{run.stderr}")
    return deck


def problems(deck, ports):
    found = []

    # instance line against the .subckt
    lines = [line.split() for line in statements(deck) if line.lower().startswith("x1 ")]
    if len(lines) != 1:
        return [f"{len(lines)} lines for instance x1 in {deck.name}"]
    words = [word.lower() for word in lines[0]]
    if words[-1] != "hatba":
        found.append(f"x1 instantiates {words[-1]}, not hatba")
    nets = words[1:-1]
    if nets != ports:
        found.append(f"x1 pins are {' '.join(nets)}, the .subckt has {' '.join(ports)}")

    # subcircuit that comes with it
    subckts, missing = definitions(deck)
    found += [f"included file {path} is missing" for path in missing]
    if "hatba" not in subckts:
        found.append("the netlist neither includes nor defines .subckt hatba")
    elif not subckts["hatba"]["body"]:
        found.append("the .subckt hatba of the netlist is empty")
    return found


def planted_symbol(folder, edit=None):
    symbols = folder / "xschem"
    symbols.mkdir(parents=True)
    text = SYMBOL.read_text()
    if edit:
        changed = edit(text)
        assert changed != text, "the planted edit changed nothing"
        text = changed
    (symbols / "hatba.sym").write_text(text)
    return symbols


def swap_outputs(text):
    text = text.replace("name=outp ", "name=swap ")
    text = text.replace("name=outn ", "name=outp ")
    return text.replace("name=swap ", "name=outn ")


# the symbol as committed

def test_instance_follows_subckt_and_includes_the_cell(tmp_path):
    ports = cell_ports()
    deck = netlist(tmp_path / "netlist", SYMBOL.parent)
    print(deck.read_text())
    found = problems(deck, ports)
    assert not found, "\n".join(found)

    subckts, _ = definitions(deck)
    print(f"xschem: x1 pins in .subckt order ({' '.join(ports)}), "
          f"the included hatba has {len(subckts['hatba']['body'])} element line(s)")


def test_symbol_includes_the_project_cell(tmp_path):
    deck = netlist(tmp_path / "netlist", SYMBOL.parent)
    includes = [line.split(None, 1)[1].strip("\"'") for line in statements(deck)
                if line.lower().startswith(".include")]
    assert len(includes) == 1, f"expected one .include, found {includes}"
    assert Path(includes[0]).resolve() == CELL.resolve()
    print(f"xschem: the symbol's netlist is {includes[0]}")


# planted symbols

def test_swapped_outputs_are_caught(tmp_path):
    symbols = planted_symbol(tmp_path, swap_outputs)

    # link the cells beside the copy so that its include still resolves
    (tmp_path / "cells").symlink_to(CELLS, target_is_directory=True)

    found = problems(netlist(tmp_path / "netlist", symbols), cell_ports())
    print("xschem: swapped outp and outn give", found)
    assert any(re.match(r"x1 pins are inp inn outn outp ", problem) for problem in found)


def test_symbol_away_from_cells_is_caught(tmp_path):
    symbols = planted_symbol(tmp_path)
    found = problems(netlist(tmp_path / "netlist", symbols), cell_ports())
    print("xschem: a copy with no cells folder beside it gives", found)
    assert any("is missing" in problem for problem in found)


def test_symbol_without_netlist_is_caught(tmp_path):
    symbols = planted_symbol(tmp_path, lambda text: re.sub(r"^spice_sym_def=.*\n", "", text, flags=re.M))
    found = problems(netlist(tmp_path / "netlist", symbols), cell_ports())
    print("xschem: a copy with no spice_sym_def gives", found)
    assert "the .subckt hatba of the netlist is empty" in found


def test_missing_xschem_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="xschem is missing"):
        require_xschem()
    print("xschem: a machine without xschem fails the test")
