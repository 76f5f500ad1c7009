# ---------------------------------------------------------------------------------------------
# test_rca8.py: rca8_all's Verilog and CDL read back and compared
# ---------------------------------------------------------------------------------------------
import re
import sys

import pytest
from conftest import ROOT

from vosum.cdl import read_cdl

sys.path.insert(0, str(ROOT / "blocks" / "rca8"))
import rca8  # noqa: E402

LEF = ROOT / "build" / "lef" / "cells"
ROW_NETS = rca8.SUPPLIES + rca8.BIAS_NETS


def read_verilog(path):
    """Module ports in order, declared nets, and each instance's cell and named pins."""
    ports, declared, instances = None, [], {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{n}"
        line = line.strip()
        module = re.fullmatch(r"module (\w+) \(([\w, ]*)\);", line)
        declaration = re.fullmatch(r"(input|output|wire)(?: \[(\d+):0\])? (\w+);", line)
        instance = re.fullmatch(r"(\w+) (\w+) \(((?:\.\w+\([\w\[\]]+\)(?:, )?)*)\);", line)
        if not line or line.startswith("//") or line == "endmodule":
            continue
        if module:
            ports = module.group(2).split(", ")
        elif declaration:
            kind, top, name = declaration.groups()
            nets = [f"{name}[{i}]" for i in range(int(top) + 1)] if top else [name]
            declared += [(kind, name, net) for net in nets]
        elif instance:
            cell, name, pins = instance.groups()
            assert name not in instances, f"{where}: {name} twice"
            instances[name] = (cell, dict(re.findall(r"\.(\w+)\(([\w\[\]]+)\)", pins)))
        else:
            raise AssertionError(f"{where}: cannot read {line!r}")
    assert ports is not None, f"{path}: no module line"
    expanded = [net for name in ports for kind, port, net in declared if port == name and kind != "wire"]
    return expanded, [net for _, _, net in declared], instances


def read_block_cdl(path):
    """Subcircuit ports in order, and each instance's cell and nets in its cell's port order."""
    ports, instances, lines = None, {}, []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    for line in lines:
        words = line.split()
        if words[0] == ".SUBCKT":
            ports = words[2:]
        elif words[0] == ".include":
            assert (path.parent / words[1]).is_file(), f"{path}: {words[1]} does not resolve"
        elif words[0].startswith("X"):
            assert words[0][1:] not in instances, f"{path}: {words[0]} twice"
            instances[words[0][1:]] = (words[-1], words[1:-1])
        elif words[0] != ".ENDS":
            raise AssertionError(f"{path}: cannot read {line!r}")
    assert ports is not None, f"{path}: no .SUBCKT line"
    return ports, instances


def cell_ports(cell):
    return read_cdl(ROOT / "cells" / cell / f"{cell}.cdl", cell).ports


def differences(verilog_path, cdl_path):
    """Where the two netlists disagree on ports, instances or nets; none when they match."""
    ports, declared, verilog_instances = read_verilog(verilog_path)
    subckt_ports, cdl_instances = read_block_cdl(cdl_path)
    out = []
    if ports + list(rca8.SUPPLIES) != subckt_ports:
        out.append("module ports and subcircuit ports differ")
    cells = lambda instances: {name: cell for name, (cell, _) in instances.items()}
    if cells(verilog_instances) != cells(cdl_instances):
        out.append("instances differ")
    cdl_nets = set(subckt_ports)
    for name, (cell, nets) in cdl_instances.items():
        own_ports = cell_ports(cell)
        if len(nets) != len(own_ports):
            out.append(f"{name}: {len(nets)} nets for {len(own_ports)} ports")
            continue
        pins = dict(zip(own_ports, nets))
        cdl_nets |= set(nets)
        if any(pins[pin] != pin for pin in ROW_NETS if pin in pins):
            out.append(f"{name}: a supply or bias pin off its own net")
        logic = {pin: net for pin, net in pins.items() if pin not in ROW_NETS}
        if name in verilog_instances and logic != verilog_instances[name][1]:
            out.append(f"{name}: pins differ")
    verilog_nets = {net for _, pins in verilog_instances.values() for net in pins.values()}
    if set(declared) != verilog_nets:
        out.append("Verilog declares nets that no pin uses, or uses nets it does not declare")
    if verilog_nets != cdl_nets - set(ROW_NETS):
        out.append("nets differ")
    return out


def carry_breaks(verilog_path, chain, bits):
    """Links of a chain's carry that the Verilog does not make, bit by bit."""
    ports, _, instances = read_verilog(verilog_path)
    cell = rca8.VARIANTS[chain]
    pairs = [("CO", "CI")] + ([("CON", "CIN")] if "CON" in cell_ports(cell) else [])
    out = []
    users = {}
    for name, (_, pins) in instances.items():
        for pin, net in pins.items():
            users.setdefault(net, []).append((name, pin))
    for out_pin, in_pin in pairs:
        first = instances[f"{chain}_bit0"][1][in_pin]
        last = instances[f"{chain}_bit{bits - 1}"][1][out_pin]
        if first not in ports or last not in ports:
            out.append(f"{chain}: {in_pin} of bit 0 or {out_pin} of bit {bits - 1} is not a port")
        for i in range(bits - 1):
            net = instances[f"{chain}_bit{i}"][1][out_pin]
            if instances[f"{chain}_bit{i + 1}"][1][in_pin] != net:
                out.append(f"{chain}: {out_pin} of bit {i} does not reach {in_pin} of bit {i + 1}")
            if len(users[net]) != 2:
                out.append(f"{chain}: {out_pin} of bit {i} on {len(users[net])} pins")
    return out


@pytest.fixture(scope="module", params=(1, 2, rca8.BITS))
def written(request, tmp_path_factory):
    """The Verilog and CDL that rca8.py writes for a bit count."""
    out = tmp_path_factory.mktemp(f"rca8_{request.param}")
    block = rca8.place(rca8.build(bits=request.param), LEF)
    rca8.write(out / "rca8_all.v", rca8.verilog(block))
    rca8.write(out / "rca8_all.cdl", rca8.cdl(block, out))
    return out / "rca8_all.v", out / "rca8_all.cdl", request.param


def test_command_writes_both_netlists(tmp_path):
    rca8.main(["--lef", str(LEF), "--out", str(tmp_path)])
    assert differences(tmp_path / "rca8_all.v", tmp_path / "rca8_all.cdl") == []


def test_netlists_of_make_block_agree():
    # the pair that make block wrote, whose Verilog OpenROAD read
    verilog, cdl = (ROOT / "build" / "block" / name for name in ("rca8_all.v", "rca8_all.cdl"))
    assert verilog.exists() and cdl.exists(), "build/block: netlists missing; run make block"
    assert differences(verilog, cdl) == []


def test_verilog_and_cdl_agree(written):
    verilog, cdl, _ = written
    assert differences(verilog, cdl) == []


def test_one_bias_a_row(written):
    _, _, instances = read_verilog(written[0])
    rows = rca8.place(rca8.build(bits=written[2]), LEF).rows
    assert sorted(name for name, (cell, _) in instances.items() if cell == "BIAS") == \
        sorted(f"bias_row{r}" for r in range(len(rows)))


@pytest.mark.parametrize("chain", rca8.CHAINS)
def test_carry_ripples(written, chain):
    verilog, _, bits = written
    assert carry_breaks(verilog, chain, bits) == []
    if chain == "cpl":
        assert "CON" in cell_ports(rca8.VARIANTS[chain])


def test_comparison_sees_a_changed_net(tmp_path, written):
    verilog, cdl, _ = written
    changed = tmp_path / "changed.cdl"
    changed.write_text(re.sub(r"^(Xcsink_bit0 \S+) (\S+)", r"\1 \2_other", cdl.read_text(), flags=re.M))
    assert "csink_bit0: pins differ" in differences(verilog, changed)


def test_comparison_sees_a_missing_instance(tmp_path, written):
    verilog, cdl, _ = written
    shorter = tmp_path / "shorter.v"
    shorter.write_text(re.sub(r"^  FA_CPL_X1 cpl_bit0 .*\n", "", verilog.read_text(), flags=re.M))
    assert "instances differ" in differences(shorter, cdl)


@pytest.mark.parametrize("pin", ("CI", "CIN"))
def test_carry_check_sees_a_broken_link(tmp_path, pin):
    block = rca8.place(rca8.build(), LEF)
    next(one for one in block.instances if one.name == "cpl_bit4").pins[pin] = "cpl_elsewhere"
    broken = tmp_path / "broken.v"
    broken.write_text(rca8.verilog(block))
    out_pin = {"CI": "CO", "CIN": "CON"}[pin]
    assert carry_breaks(broken, "cpl", rca8.BITS) == [
        f"cpl: {out_pin} of bit 3 does not reach {pin} of bit 4", f"cpl: {out_pin} of bit 3 on 1 pins"]


@pytest.mark.parametrize("cell", rca8.ROW_CELLS)
def test_cell_list_without_a_row_cell_fails(cell):
    cells = [name for name in list(rca8.VARIANTS.values()) + list(rca8.ROW_CELLS) if name != cell]
    with pytest.raises(rca8.BlockError, match=f"lacks the row cells {cell}"):
        rca8.build(cells=cells)


def test_unknown_variant_fails():
    with pytest.raises(rca8.BlockError, match="unknown variant 'nothing'"):
        rca8.build(chains=("csink", "nothing"))


def test_variant_named_twice_fails():
    # two chains of one variant would give two instances and two ports one name each
    with pytest.raises(rca8.BlockError, match="variant csink named twice"):
        rca8.build(chains=("csink", "cpl", "csink"))


def test_zero_bits_fails():
    with pytest.raises(rca8.BlockError, match="at least one bit, not 0"):
        rca8.build(bits=0)
