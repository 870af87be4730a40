"""Records and their freshness."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = ROOT / "scripts"
if str(SCRIPTS) not in sys.path:
    sys.path.insert(0, str(SCRIPTS))

import png_text  # noqa: E402
import provenance  # noqa: E402
import record_index  # noqa: E402
import records  # noqa: E402

VERSIONS = {"kit": "sky130A test", "ngspice": "ngspice-45"}

# A small project that one record reads part of
TREE = {
    "signoff/limits.toml": '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n',
    "signoff/macro.toml": (
        'include = "signoff/limits.toml"\n'
        '[library]\ncells = ["top"]\nschematic = "cells/{cell}.spice"\nlayout = "build/{cell}.gds"\n'
        '[spice]\noptions = "method=gear"\n'
        '[[bench]]\nname = "pulse"\ndeck = "benches/pulse.sp"\npost = "python3 -m measure pulse"\n'
        '[[bench]]\nname = "other"\ndeck = "benches/other.sp"\npost = "python3 -m measure other"\n'
    ),
    "benches/pulse.sp": "Pulse\n.include cells/top.spice\n.include benches/common.inc\n"
                        ".include /opt/kit/models.spice\n.end\n",
    "benches/common.inc": "* shared lines\n",
    "benches/other.sp": "Other\n.include cells/top.spice\n.end\n",
    "cells/top.spice": "* Top\n.subckt top VDD VSS\nXleaf VDD VSS leaf\n.ends top\n",
    "cells/leaf.spice": "* Leaf\n.subckt leaf VDD VSS\nR1 VDD VSS 1k\n.ends leaf\n",
    "cells/pad.spice": "* Pad, instantiated by nothing that the record reads\n.subckt pad P VDD\n.ends pad\n",
    "layout/digrail.tcl": "source $root/layout/common.tcl\nforeach part {leaf} { source $root/layout/$part.tcl }\n",
    "layout/digrail_macro.tcl": "source $root/layout/common.tcl\nsource $root/layout/macro.tcl\n",
    "layout/common.tcl": "proc open_cell {name} {}\n",
    "layout/macro.tcl": "proc draw_top {} {}\n",
    "layout/leaf.tcl": "proc draw_leaf {} {}\n",
    "layout/pad.tcl": "proc draw_pad {} {}\n",
    "measure/__init__.py": '"""Figures."""\n',
    "measure/__main__.py": '"""Command."""\nfrom .benches import BENCHES\n',
    "measure/benches.py": '"""Benches."""\nfrom .waveform import read_table\nimport numpy\nBENCHES = {}\n',
    "measure/waveform.py": '"""Waveforms."""\ndef read_table():\n    pass\n',
    "measure/model.py": '"""Model bench, which the pulse record does not read."""\n',
    "scripts/record.py": '"""Record."""\nimport helper\n',
    "scripts/helper.py": '"""Helper."""\n',
    "scripts/unused.py": '"""Another script."""\n',
    "README.md": "# A project\n",
}

READ = [
    "signoff/limits.toml", "signoff/macro.toml", "benches/pulse.sp", "benches/common.inc", "cells/top.spice",
    "cells/leaf.spice", "layout/digrail.tcl", "layout/digrail_macro.tcl", "layout/common.tcl", "layout/macro.tcl",
    "layout/leaf.tcl", "measure/__init__.py", "measure/__main__.py", "measure/benches.py", "measure/waveform.py",
    "scripts/record.py", "scripts/helper.py",
]
NOT_READ = ["benches/other.sp", "cells/pad.spice", "layout/pad.tcl", "measure/model.py", "scripts/unused.py",
            "README.md"]


def make_tree(root):
    for relative, text in TREE.items():
        path = root / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


def pulse_digest(root, versions=VERSIONS):
    inputs = provenance.bench_inputs(root, "signoff/macro.toml", ["pulse"])
    inputs.files |= provenance.python_files(root, "scripts/record.py")
    return provenance.digest(root, inputs, versions), inputs


def test_record_reads_exactly_its_files(tmp_path):
    _, inputs = pulse_digest(make_tree(tmp_path))
    files = set(inputs.files)
    assert files == set(READ) - {"signoff/limits.toml", "signoff/macro.toml"}
    assert inputs.data["corners"] == [{"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27}]
    assert [bench["name"] for bench in inputs.data["signoff/macro.toml benches"]] == ["pulse"]


@pytest.mark.parametrize("relative", [name for name in READ if not name.startswith("signoff/")])
def test_edit_to_a_file_it_reads_makes_it_stale(tmp_path, relative):
    root = make_tree(tmp_path)
    before, _ = pulse_digest(root)
    (root / relative).write_text((root / relative).read_text() + "\n* edited\n")
    after, _ = pulse_digest(root)
    assert after != before


@pytest.mark.parametrize("relative", NOT_READ)
def test_edit_to_a_file_it_does_not_read_leaves_it_fresh(tmp_path, relative):
    root = make_tree(tmp_path)
    before, _ = pulse_digest(root)
    (root / relative).write_text((root / relative).read_text() + "\n* edited\n")
    after, _ = pulse_digest(root)
    assert after == before


def test_corner_bench_and_settings_edits_make_it_stale(tmp_path):
    root = make_tree(tmp_path)
    before, _ = pulse_digest(root)
    edits = [
        ("signoff/limits.toml", "temp = 27", "temp = 28"),
        ("signoff/macro.toml", 'options = "method=gear"', 'options = "method=trap"'),
        ("signoff/macro.toml", "post = \"python3 -m measure pulse\"", "post = \"python3 -m measure pulse2\""),
    ]
    for relative, old, new in edits:
        path = root / relative
        text = path.read_text()
        path.write_text(text.replace(old, new))
        assert pulse_digest(root)[0] != before, relative
        path.write_text(text)
    assert pulse_digest(root)[0] == before


def test_other_bench_and_new_leaf_leave_it_fresh(tmp_path):
    root = make_tree(tmp_path)
    before, _ = pulse_digest(root)
    path = root / "signoff/macro.toml"
    path.write_text(path.read_text().replace('deck = "benches/other.sp"', 'deck = "benches/other2.sp"'))
    (root / "cells/new_leaf.spice").write_text("* New leaf\n.subckt new_leaf A\n.ends new_leaf\n")
    (root / "layout/new_leaf.tcl").write_text("proc draw_new_leaf {} {}\n")
    assert pulse_digest(root)[0] == before


def test_tool_version_makes_it_stale(tmp_path):
    root = make_tree(tmp_path)
    before, _ = pulse_digest(root)
    assert pulse_digest(root, {**VERSIONS, "ngspice": "ngspice-46"})[0] != before
    assert pulse_digest(root, {**VERSIONS, "kit": "sky130A other"})[0] != before


def test_missing_include_fails(tmp_path):
    root = make_tree(tmp_path)
    (root / "benches/common.inc").unlink()
    with pytest.raises(provenance.ProvenanceError, match="benches/common.inc is missing"):
        pulse_digest(root)


def test_cell_without_layout_script_fails(tmp_path):
    root = make_tree(tmp_path)
    (root / "layout/leaf.tcl").write_text("proc draw_other {} {}\n")
    with pytest.raises(provenance.ProvenanceError, match="no layout script draws leaf"):
        pulse_digest(root)


def test_recorded_lines():
    text = "# Title\n# Record: ramps\n# Digest: sha256 " + "ab" * 32 + "\n# Reads: x\n"
    assert provenance.recorded(text) == ("ramps", "ab" * 32)
    assert provenance.recorded(".. Record: crossings\n.. Digest: sha256 " + "0" * 64 + "\n") == ("crossings", "0" * 64)
    assert provenance.recorded("# Title\n# Digest: sha256 short\n") == (None, None)


def test_marked_lines_are_read_back():
    lines = ["Record: hbm", "Commit: abc1234", "Digest: sha256 " + "2" * 64]
    assert provenance.recorded("\n".join(provenance.marked(lines))) == ("hbm", "2" * 64)
    assert provenance.recorded("\n".join(provenance.marked(lines, ".."))) == ("hbm", "2" * 64)
    assert provenance.marked(["a"], "..") == [".. a"]


def test_png_text_round_trip(tmp_path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, _ = plt.subplots(figsize=(1, 1), dpi=20)
    path = tmp_path / "plot.png"
    figure.savefig(path, metadata={"Provenance": "# Record: plot:x\n# Digest: sha256 " + "1" * 64})
    plt.close(figure)
    assert provenance.recorded(png_text.read_text(path)["Provenance"]) == ("plot:x", "1" * 64)
    (tmp_path / "text.png").write_text("not a picture")
    with pytest.raises(ValueError, match="not a PNG"):
        png_text.read_text(tmp_path / "text.png")


# Freshness of the committed records


def committed_provenance(path):
    """Record name and digest that a committed record gives."""
    text = png_text.read_text(path).get("Provenance", "") if path.suffix == ".png" else path.read_text()
    return provenance.recorded(text)


def records_pending():
    """Reason that signoff/pending gives for stale records, or None."""
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        key, _, reason = line.partition(" ")
        if key == "records":
            assert reason.strip(), "records stands in signoff/pending without a reason"
            return reason.strip()
    return None


def test_committed_records_are_fresh():
    stale, names = [], set()
    versions = {}
    for path in record_index.record_files():
        relative = path.relative_to(ROOT)
        print(f"freshness: {relative}", flush=True)
        name, value = committed_provenance(path)
        assert name and value, f"{relative} names no record and digest"
        names.add(name)
        inputs = record_index.record_inputs(name)
        for tool in inputs.tools | {"kit"}:
            versions.setdefault(tool, provenance.tool_version(tool))
        expected = provenance.digest(ROOT, inputs, {tool: versions[tool] for tool in inputs.tools | {"kit"}})
        if expected != value:
            stale.append(f"{relative} ({name})")

    # Every record is there
    wanted = record_index.names()
    assert not wanted - names, f"no committed record for {sorted(wanted - names)}"

    reason = records_pending()
    if stale and reason:
        print(f"freshness: stale, listed in signoff/pending ({reason}): {', '.join(stale)}")
    assert not stale or reason, f"stale records, rerun make records: {', '.join(stale)}"


def test_committed_record_goes_stale_in_a_copy(tmp_path):
    import shutil
    import subprocess

    # A copy of the tracked tree, in which the ratings record is fresh
    tracked = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    for relative in tracked.split():
        if (ROOT / relative).is_file():
            (tmp_path / relative).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / relative, tmp_path / relative)
    part = records.PARTS["ratings"][0]
    name, value = committed_provenance(tmp_path / "doc" / "records" / "ratings.csv")
    versions = provenance.versions(part.inputs(tmp_path).tools)
    assert name == "ratings"
    assert provenance.digest(tmp_path, part.inputs(tmp_path), versions) == value

    # A bench that the record does not run leaves it fresh
    (tmp_path / "benches" / "hbm.sp").write_text((ROOT / "benches" / "hbm.sp").read_text() + "* edited\n")
    assert provenance.digest(tmp_path, part.inputs(tmp_path), versions) == value

    # A comment in a leaf of the macro makes it stale
    clamp = tmp_path / "cells" / "digrail_clamp.spice"
    clamp.write_text(clamp.read_text() + "* edited\n")
    assert provenance.digest(tmp_path, part.inputs(tmp_path), versions) != value


# Arithmetic of the record script


def test_last_passing_in_both_orders():
    results = [(0.4, True), (0.5, True), (0.6, False), (0.7, True)]
    assert records.last_passing(results) == 0.5
    assert records.last_passing(list(reversed(results))) == 0.7
    assert records.last_passing([(0.4, False), (0.5, True)]) is None
    assert records.last_passing([]) is None


def test_spice_numbers_and_keys():
    assert records.spice_number("10u") == pytest.approx(10e-6)
    assert records.spice_number("500n") == pytest.approx(500e-9)
    assert records.spice_number("2meg") == pytest.approx(2e6)
    assert records.spice_number("-40.0") == pytest.approx(-40.0)
    with pytest.raises(ValueError):
        records.spice_number("fast")
    assert records._key({"ramp": "1u", "temp": "27"}) == records._key({"temp": "27.0", "ramp": "1e-06"})
    assert records._key({"ramp": "1u"}) != records._key({"ramp": "1n"})


def test_post_log_is_read(tmp_path):
    run = records.Run("tt", {}, tmp_path)
    (tmp_path / "post.log").write_text(
        "measure: reading esd2a.txt\nvclamp_max_v = 3.6784\ndevice_max_v = 3.24\n"
        "esd2a worst device: xdut.xpredriver.xp2 (gate-source) at 10.2 ns\n"
        "measure: esd2a fails: the pad is high\n")
    records.read_post(run, "esd2a tt: vclamp_max_v=3.6784")
    assert run.figures == {"vclamp_max_v": pytest.approx(3.6784), "device_max_v": pytest.approx(3.24)}
    assert records.worst_device(run) == ["xdut.xpredriver.xp2 (gate-source) at 10.2 ns"]
    assert run.failures == ["the pad is high"]
    assert run.status() == "fails" and not run.error


@pytest.mark.parametrize("text, reason", [
    (None, "no figures, signoff sim printed: esd tt: failed"),
    ("measure: esd: cannot measure: esd.txt: missing file\n", "cannot measure"),
    ("measure: reading esd.txt\n", "post.log holds no figure"),
], ids=["no_log", "cannot_measure", "no_figure"])
def test_unmeasured_run_fails(tmp_path, text, reason):
    if text is not None:
        (tmp_path / "post.log").write_text(text)
    run = records.read_post(records.Run("tt", {}, tmp_path), "esd tt: failed")
    assert run.status() == "failed"
    assert reason in run.error
    assert run.value("vclamp_max_v") is None


def test_settle_times_at_one_ohm(tmp_path):
    path = tmp_path / "powered_rail.csv"
    path.write_text("# a record\ncorner,rsupply_ohm,settle_us,status\ntt,0.3,4.0,measured\ntt,1,2.5,measured\n"
                    "ss_hot,1,,failed\nss_hot,3,1.0,measured\n")
    assert records.settle_times(path) == {"tt": 2.5}


def test_extracted_device_told_by_its_schematic_nets():
    devices = records.schematic_devices()
    line = "xdut.x37 (vgd) at 10.477 ns, drain vdd, gate xdut.a, source xdut.bh, body vdd"
    assert records.describe_device(line, devices) == "XP2 of the predriver, gate A to source VDD, at 10.477 ns"
    line = "xdut.x37 (vgs) at 1 ns, drain xdut.bh, gate xdut.a, source vdd, body vdd"
    assert records.describe_device(line, devices) == "XP2 of the predriver, gate A to source VDD, at 1 ns"
    line = "xdut.x5 (vds) at 2 ns, drain vdd, gate xdut.vg2, source xdut.x, body xdut.x"
    assert records.describe_device(line, devices) == "XMU of the clamp, drain VDD to source X, at 2 ns"
    unknown = "xdut.x9 (vgs) at 2 ns, drain xdut.q, gate xdut.r, source xdut.s, body 0"
    assert records.describe_device(unknown, devices) == unknown
