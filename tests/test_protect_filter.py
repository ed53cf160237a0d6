import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import CASES, ROOT

PROTECT = ROOT / "block" / "protect_filter.tcl"
DONT_TOUCH = ROOT / "block" / "dont_touch.tcl"
PROBE = ROOT / "scripts" / "protect_filter_probe.sh"
CASE_DIR = CASES / "protect_filter"


def tech_lef():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the folder that holds ihp-sg13g2"
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    assert path.is_file(), f"{path} is missing"
    return path


def openroad(tmp_path, netlist, top, body, before=""):
    """Runs body on a netlist with the committed views; returns the output and every instance
    as {name: {master, dont_touch, VDD, VSS}}, the last two the nets of its supply pins."""
    assert shutil.which("openroad"), "openroad is not on PATH"
    script = tmp_path / "run.tcl"
    script.write_text(f"""read_lef {tech_lef()}
read_lef {ROOT}/lef/cleat_dense_site.lef
foreach path [lsort [glob {ROOT}/lef/cleat_*.lef]] {{
  if {{[file tail $path] ne "cleat_dense_site.lef"}} {{ read_lef $path }}
}}
read_liberty {ROOT}/liberty/cleat_dense_tt.lib
read_verilog {netlist}
link_design {top}
{before}
{body}
proc net_of {{inst pin}} {{
  set iterm [$inst findITerm $pin]
  if {{$iterm eq "NULL" || [$iterm getNet] eq "NULL"}} {{ return - }}
  return [[$iterm getNet] getName]
}}
foreach inst [[ord::get_db_block] getInsts] {{
  puts "inst [$inst getName] [[$inst getMaster] getName] [$inst isDoNotTouch]\\
    [net_of $inst VDD] [net_of $inst VSS]"
}}
""")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    instances = {}
    for line in output.splitlines():
        if line.startswith("inst "):
            _, name, master, dont_touch, vdd, vss = line.split()
            instances[name] = {"master": master, "dont_touch": dont_touch == "1",
                               "VDD": vdd, "VSS": vss}
    assert instances, output
    return output, instances


# the scripts as written

def test_block_joins_supplies_then_protects_the_filter_then_the_rest():
    lines = DONT_TOUCH.read_text().splitlines()

    def first(pattern):
        found = [number for number, line in enumerate(lines)
                 if re.search(pattern, line) and not line.lstrip().startswith("#")]
        assert found, pattern
        return found[0]

    join = first(r"^global_connect\b")
    source = first(r"^source .*protect_filter\.tcl")
    rest = first(r"setDoNotTouch")
    assert join < source < rest


def test_protect_filter_names_the_filter():
    text = PROTECT.read_text()
    assert re.search(r"set ::cleat_filter_masters \{cleat_clkfilt_2\}", text)
    assert "setDoNotTouch 1" in text


# in OpenROAD

def test_every_filter_is_protected_and_nothing_else(tmp_path):
    output, instances = openroad(tmp_path, CASE_DIR / "two_filters.v", "two_filters",
                                 f"source {PROTECT}")
    assert "protect_filter: set dont_touch on 2 instances of cleat_clkfilt_2" in output
    protected = sorted(name for name, inst in instances.items() if inst["dont_touch"])
    assert protected == ["filter_a", "filter_b"]


def test_filter_supplies_are_joined_before_protection(tmp_path):
    # global_connect later in a flow skips dont_touch instances
    body = (f"source {PROTECT}\n"
            "add_global_connection -net VDD -pin_pattern {^VDD$} -power\n"
            "add_global_connection -net VSS -pin_pattern {^VSS$} -ground\n"
            "global_connect")
    output, instances = openroad(tmp_path, CASE_DIR / "two_filters.v", "two_filters", body)
    for name in ("filter_a", "filter_b"):
        assert (instances[name]["VDD"], instances[name]["VSS"]) == ("VDD", "VSS"), output


def test_flow_rules_come_before_the_default_nets(tmp_path):
    before = ("add_global_connection -net VPWR -pin_pattern {^VDD$} -power -defer_connection\n"
              "add_global_connection -net VGND -pin_pattern {^VSS$} -ground -defer_connection")
    output, instances = openroad(tmp_path, CASE_DIR / "two_filters.v", "two_filters",
                                 f"source {PROTECT}", before)
    assert (instances["filter_a"]["VDD"], instances["filter_a"]["VSS"]) == ("VPWR", "VGND"), output
    assert "joined" not in output


def test_design_without_filter_passes(tmp_path):
    output, instances = openroad(tmp_path, CASE_DIR / "no_filter.v", "no_filter",
                                 f"source {PROTECT}")
    assert "protect_filter: found no instance of cleat_clkfilt_2" in output
    assert not any(inst["dont_touch"] for inst in instances.values())


def test_masters_can_be_named_before_sourcing(tmp_path):
    output, instances = openroad(tmp_path, CASE_DIR / "two_filters.v", "two_filters",
                                 f"source {PROTECT}",
                                 "set ::cleat_filter_masters {cleat_clkbuf_2 cleat_buf_4}")
    protected = sorted(name for name, inst in instances.items() if inst["dont_touch"])
    assert protected == ["leaf0", "leaf1", "leaf2", "root"], output


def test_block_script_protects_every_instance_with_its_supplies(tmp_path):
    output, instances = openroad(tmp_path, ROOT / "block" / "cleat_block.v", "cleat_block",
                                 f"source {DONT_TOUCH}")
    assert "protect_filter: set dont_touch on 1 instance of cleat_clkfilt_2" in output
    assert f"cleat_block: {len(instances)} instances set dont_touch" in output
    assert all(inst["dont_touch"] for inst in instances.values())
    assert all((inst["VDD"], inst["VSS"]) == ("VDD", "VSS") for inst in instances.values())
    assert "ODB-0383" not in output


# the probe, on the built library (about 2 s)

def probe(tmp_path, *arguments):
    return subprocess.run([str(PROBE), "--work", str(tmp_path / "probe"), *arguments],
                          capture_output=True, text=True, timeout=300)


def test_probe_keeps_the_filter(tmp_path):
    result = probe(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PASS: with protect_filter.tcl" in result.stdout


def test_probe_fails_without_protection(tmp_path):
    empty = tmp_path / "empty.tcl"
    empty.write_text("# protects nothing\n")
    result = probe(tmp_path, "--script", str(empty))
    assert result.returncode == 1, result.stdout + result.stderr
    assert "FAIL: with the script a filter instance was removed or replaced" in result.stdout


def without_filter_dont_use():
    # pytest.fail rather than assert, so that a missing input never reads as the listed miss
    liberty = ROOT / "build" / "liberty" / "cleat_dense_tt.lib"
    if not liberty.is_file():
        pytest.fail(f"{liberty} is missing; make liberty first")
    text = liberty.read_text()
    stripped = re.sub(r"(cell \(cleat_clkfilt_2\) \{[^}]*?)\n +dont_use : true;", r"\1", text,
                      count=1, flags=re.S)
    if stripped == text:
        pytest.fail(f"{liberty}: cleat_clkfilt_2 has no dont_use to strip")
    return stripped


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="miss:probe_repair_takes_buf_2 in signoff/pending: repair buffers the probe's "
                          "nets with cleat_buf_2, so a filter without dont_use is not drawn in")
def test_probe_fails_when_repair_may_use_the_filter(tmp_path):
    liberty = tmp_path / "no_dont_use.lib"
    liberty.write_text(without_filter_dont_use())
    result = probe(tmp_path, "--liberty", str(liberty))
    if result.returncode not in (0, 1):
        pytest.fail(f"the probe could not run: {result.stdout + result.stderr}")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "FAIL: with the script a new cleat_clkfilt_2 was inserted" in result.stdout


def test_probe_fails_when_repair_may_use_the_filter_and_not_buf_2(tmp_path):
    # a user's flow that keeps repair off cleat_buf_2 leaves the filter as its first buffer
    text = without_filter_dont_use()
    planted = re.sub(r"(cell \(cleat_buf_2\) \{)", r"\1\n    dont_use : true;", text, count=1)
    assert planted != text
    liberty = tmp_path / "no_dont_use.lib"
    liberty.write_text(planted)
    result = probe(tmp_path, "--liberty", str(liberty))
    assert result.returncode == 1, result.stdout + result.stderr
    assert "FAIL: with the script a new cleat_clkfilt_2 was inserted" in result.stdout
