import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from laokeen import flow

FIXTURES = Path(__file__).resolve().parent / "fixtures" / "flow"


def report(name):
    return (FIXTURES / name).read_text()


@pytest.fixture
def slow():
    return report("sta_final_slow.rpt")


@pytest.fixture
def fast():
    return report("sta_final_fast.rpt")


def checked(text, corner, stage="final"):
    timing = flow.parse_timing(text, stage, corner)
    flow.check_constraints(timing)
    return timing, flow.check_slacks(timing)


def port_block(text, name):
    """The lines of one port in the ports section, header included."""
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f"port {name} ")))
    end = start + 1
    while not lines[end].startswith(("port ", "== ")):
        end += 1
    return "\n".join(lines[start:end])


# known answers

def test_slow_corner_slacks_in_ns(slow):
    timing, (setup, hold) = checked(slow, "slow")
    assert setup == pytest.approx(0.01723, abs=1e-7)
    assert hold == pytest.approx(0.01130, abs=1e-7)
    assert timing.groups[("ck2g", "setup")] == pytest.approx(56.91)
    assert timing.groups[("asynchronous", "hold")] == pytest.approx(15.07)
    assert len(timing.ports) == 138


def test_fast_corner_slacks_in_ns(fast):
    _, (setup, hold) = checked(fast, "fast")
    assert setup == pytest.approx(0.12109, abs=1e-7)
    assert hold == pytest.approx(0.01720, abs=1e-7)


def test_missed_setup_keeps_its_sign():
    timing, (setup, hold) = checked(report("sta_final_slow_missed.rpt"), "slow")
    assert setup == pytest.approx(-0.15677, abs=1e-7)
    assert hold == pytest.approx(0.01661, abs=1e-7)
    assert timing.groups[("ck1g", "setup")] == pytest.approx(-156.77)


def test_floorplan_report_is_read_for_its_constraints():
    timing = flow.parse_timing(report("sta_floorplan_slow.rpt"), "floorplan", "slow")
    flow.check_constraints(timing)
    assert timing.periods == {"ck2g": 500.0, "ck1g": 1000.0}


def test_every_port_of_rx_ctrl_has_a_clock():
    clocks = flow.port_clocks()
    assert len(clocks) == 138
    assert clocks["din[7]"] == "ck2g" and clocks["ck1g"] == "ck2g" and clocks["reg_rdata[15]"] == "ck1g"


# corners, checks and units

def test_swapped_corners_fail(slow, fast):
    with pytest.raises(flow.FlowError, match="not the final stage at the fast corner"):
        flow.parse_timing(slow, "final", "fast")
    relabelled = fast.replace("== stage final corner fast", "== stage final corner slow")
    with pytest.raises(flow.FlowError, match="slow corner read"):
        flow.parse_timing(relabelled, "final", "slow")


def test_unknown_corner_fails(slow):
    with pytest.raises(flow.FlowError, match="unknown corner"):
        flow.parse_timing(slow, "final", "typical")


def test_setup_and_hold_come_from_their_own_lines_in_either_order(slow):
    swapped = re.sub(r"(worst slack max \S+)\n(worst slack min \S+)", r"\2\n\1", slow)
    assert swapped != slow
    for text in (slow, swapped):
        timing = flow.parse_timing(text, "final", "slow")
        assert (timing.setup, timing.hold) == (pytest.approx(17.23), pytest.approx(11.30))


def test_sign_of_a_slack_is_kept(fast):
    flipped = fast.replace("worst slack max 121.09", "worst slack max -121.09")
    flipped = flipped.replace("121.09   slack (MET)", "-121.09   slack (VIOLATED)")
    assert flipped.count("-121.09") == 2
    _, (setup, _) = checked(flipped, "fast")
    assert setup == pytest.approx(-0.12109, abs=1e-7)


def test_time_unit_sets_the_scale(fast):
    in_ns = fast.replace(" time 1ps", " time 1ns")
    timing = flow.parse_timing(in_ns, "final", "fast")
    assert timing.ns(timing.setup) == pytest.approx(121.09)
    with pytest.raises(flow.FlowError, match="period of 500 ns instead of 0.5 ns"):
        flow.check_constraints(timing)
    with pytest.raises(flow.FlowError, match="unknown time unit"):
        flow.parse_timing(fast.replace(" time 1ps", " time 1fs"), "final", "fast")
    with pytest.raises(flow.FlowError, match="no time unit"):
        flow.parse_timing(fast.replace(" time 1ps\n", ""), "final", "fast")


# constraints that a slip would loosen

def test_period_off_by_ten_fails(slow):
    slipped = slow.replace("ck2g                    500.00", "ck2g                   5000.00")
    assert slipped != slow
    with pytest.raises(flow.FlowError, match="ck2g has a period of 5 ns"):
        checked(slipped, "slow")


def test_clock_on_the_wrong_pin_fails(slow):
    slipped = slow.replace("clock ck2g sources ck2g", "clock ck2g sources cmp")
    with pytest.raises(flow.FlowError, match="ck2g is made at cmp"):
        checked(slipped, "slow")


def test_missing_clock_fails(slow):
    lines = [line for line in slow.splitlines() if not line.startswith(("ck1g   ", "clock ck1g "))]
    with pytest.raises(flow.FlowError, match="clock ck1g is missing"):
        checked("\n".join(lines), "slow")


def test_unconstrained_port_fails(slow):
    block = port_block(slow, "reg_we")
    dropped = slow.replace(block, "port reg_we in\nNo paths found.\nNo paths found.")
    with pytest.raises(flow.FlowError, match="reg_we has no max delay"):
        checked(dropped, "slow")


def test_port_without_its_min_delay_fails(slow):
    block = port_block(slow, "data[0]")
    kept = block.split("\nPath Type: max")[0] + "\nPath Type: max\nNo paths found."
    with pytest.raises(flow.FlowError, match=r"data\[0\] has no min delay"):
        checked(slow.replace(block, kept), "slow")


def test_port_on_the_wrong_clock_fails(slow):
    slipped = slow.replace("Startpoint: din[3] (input port clocked by ck2g)", "Startpoint: din[3] (input port clocked by ck1g)")
    assert slipped != slow
    with pytest.raises(flow.FlowError, match=r"din\[3\] is timed against ck1g instead of ck2g"):
        checked(slipped, "slow")


def test_port_left_out_of_the_report_fails(slow):
    with pytest.raises(flow.FlowError, match="leaves out ports cmp"):
        checked(slow.replace(port_block(slow, "cmp") + "\n", ""), "slow")


def test_check_setup_warning_fails(slow):
    warned = slow.replace("== check_setup\n", "== check_setup\nWarning: There are 2 unconstrained endpoints.\n")
    with pytest.raises(flow.FlowError, match="2 unconstrained endpoints"):
        checked(warned, "slow")


def test_clock_domain_without_a_timed_path_fails(slow):
    start = slow.index("== group ck2g hold\n") + len("== group ck2g hold\n")
    end = slow.index("== group ck1g setup")
    empty = slow[:start] + "No paths found.\n" + slow[end:]
    with pytest.raises(flow.FlowError, match="no hold path is timed in ck2g"):
        checked(empty, "slow")


@pytest.mark.parametrize("value", ["INF", "1e+30", "-1e+30", "nan"])
def test_infinite_slack_fails(fast, value):
    assert "worst slack min 17.20" in fast
    with pytest.raises(flow.FlowError, match="infinite|no number"):
        flow.parse_timing(fast.replace("worst slack min 17.20", f"worst slack min {value}"), "final", "fast")


def test_worst_slack_must_not_lie_above_a_group(fast):
    # a group below the worst in either position of the report is a report that disagrees with itself
    for group in ("ck2g", "asynchronous"):
        section = f"== group {group} setup\n"
        start = fast.index(section)
        slack = re.search(r"(\S+)   slack \(MET\)", fast[start:])
        lowered = fast[:start] + fast[start:].replace(slack.group(0), "50.00   slack (MET)", 1)
        with pytest.raises(flow.FlowError, match="below the worst setup slack"):
            checked(lowered, "fast")


# garbled or missing reports

def test_garbled_lines_fail(slow):
    with pytest.raises(flow.FlowError, match="no number"):
        flow.parse_timing(slow.replace("worst slack max 17.23", "worst slack max 1i.23"), "final", "slow")
    with pytest.raises(flow.FlowError, match="unread clock line"):
        flow.parse_timing(slow.replace("1000.00        0.00    500.00 (generated)", "1000.00 (generated)"), "final", "slow")
    with pytest.raises(flow.FlowError, match="unread line in the worst"):
        flow.parse_timing(slow.replace("worst slack max 17.23", "worst slak max 17.23"), "final", "slow")
    with pytest.raises(flow.FlowError, match="slack lines"):
        flow.parse_timing(slow.replace("56.91   slack (MET)", "56.91   slack MET"), "final", "slow")


def test_report_cut_short_fails(slow):
    with pytest.raises(flow.FlowError, match="cut short"):
        flow.parse_timing(slow[:slow.index("== worst")], "final", "slow")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read(tmp_path / "sta_final_fast.rpt")


# the flow's own figures

def test_corners_agree_with_the_flow_in_either_order(slow, fast):
    metrics = report("6_report.json")
    setup = flow.flow_metric(metrics, "finish__timing__setup__ws") * 1e-3
    hold = flow.flow_metric(metrics, "finish__timing__hold__ws") * 1e-3
    assert (setup, hold) == (pytest.approx(0.0172299), pytest.approx(0.0112998))
    slacks = {"slow": checked(slow, "slow")[1], "fast": checked(fast, "fast")[1]}
    flow.check_agreement(slacks, setup, hold)
    flow.check_agreement(dict(reversed(slacks.items())), setup, hold)
    # the flow's worst hold is the slow corner's; the fast corner's alone is 5.9 ps off it, inside the margin
    with pytest.raises(flow.FlowError, match="setup slack"):
        flow.check_agreement({"fast": slacks["fast"]}, setup, hold)
    flow.check_agreement({"fast": (slacks["slow"][0], slacks["fast"][1])}, setup, hold)


def test_corners_that_disagree_with_the_flow_fail():
    # (setup, hold) in ns of each corner against the flow's 0.0409 ns and 0.0146 ns
    for slacks in ({"slow": (0.0900, 0.0196), "fast": (0.1223, 0.0145)},
                   {"slow": (0.0409, 0.0600), "fast": (0.1223, 0.0800)}):
        for order in (slacks, dict(reversed(slacks.items()))):
            with pytest.raises(flow.FlowError, match="is not the flow's own"):
                flow.check_agreement(order, 0.0409, 0.0146)
    # the flow's figure left in ps
    with pytest.raises(flow.FlowError, match="setup slack"):
        flow.check_agreement({"slow": (0.0409, 0.0196), "fast": (0.1223, 0.0145)}, 40.86, 0.0146)


def test_unread_metrics_fail():
    with pytest.raises(flow.FlowError, match="have no finish__timing__hold__ws"):
        flow.flow_metric('{"finish__timing__setup__ws": 40.8}', "finish__timing__hold__ws")
    with pytest.raises(flow.FlowError, match="unread metrics"):
        flow.flow_metric('{"finish__timing__setup__ws": 40.8', "finish__timing__setup__ws")
    with pytest.raises(flow.FlowError, match="no number"):
        flow.flow_metric('{"detailedroute__route__drc_errors": "ERR"}', "detailedroute__route__drc_errors")
    assert flow.flow_metric(report("5_2_route.json"), "detailedroute__route__drc_errors") == 0


# routing violations

def test_drc_report_counts_each_violation():
    assert flow.parse_drc(report("5_route_drc.rpt")) == 9


def test_clean_drc_report_has_none():
    assert flow.parse_drc("") == 0


def test_garbled_drc_report_fails():
    garbled = report("5_route_drc.rpt").replace("violation type:", "violation kind:", 1)
    with pytest.raises(flow.FlowError, match="unread line"):
        flow.parse_drc(garbled)


# the flow script

def stub(folder, body):
    script = folder / "stub.sh"
    script.write_text(f"#!/usr/bin/env bash\n{body}\n")
    script.chmod(0o755)
    return script


def test_failed_flow_step_raises(tmp_path):
    script = stub(tmp_path, "echo routing failed; exit 3")
    with pytest.raises(flow.FlowError, match="finish failed with exit code 3"):
        flow.run_step(script, ["finish"], tmp_path / "flow.log")


def test_missing_corner_report_raises(tmp_path):
    script = stub(tmp_path, "exit 0")
    with pytest.raises(flow.FlowError, match="sta_final_fast.rpt is missing"):
        flow.run_sta(tmp_path, "final", "fast", tmp_path / "flow.log", script)


def test_path_from_an_input_to_an_output_counts_for_the_output(slow):
    block = port_block(slow, "reg_rdata[0]")
    through = ("port reg_rdata[0] out\n"
               "Startpoint: reg_addr[0] (input port clocked by ck1g)\nEndpoint: reg_rdata[0] (output port clocked by ck1g)\n"
               "Path Type: max\n"
               "Startpoint: reg_addr[0] (input port clocked by ck1g)\nEndpoint: reg_rdata[0] (output port clocked by ck1g)\n"
               "Path Type: min")
    timing, _ = checked(slow.replace(block, through), "slow")
    assert timing.ports["reg_rdata[0]"].clocks == {"max": "ck1g", "min": "ck1g"}


# the slip is refused on the clocks that the floorplan reports, so the shell stands in for the logic: it keeps
# rx_ctrl's own ports and the word deserialiser that carries ck1g's driver, and synthesises in seconds
def test_period_slip_is_refused_after_floorplan(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("rtl", "flow", "python"):
        shutil.copytree(flow.ROOT / folder, copy / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))
    for path in (copy / "rtl").glob("*.sv"):
        if not path.name.endswith("_pkg.sv") and path.name != "word_deser.sv":
            path.unlink()
    header = (flow.ROOT / "rtl" / "rx_ctrl.sv").read_text()
    header = header[:header.index("\n);\n") + 4]
    body = (flow.ROOT / "tests" / "cases" / "flow" / "rx_ctrl_shell_body.sv").read_text()
    (copy / "rtl" / "rx_ctrl.sv").write_text(header + "\n" + body)
    patch = flow.ROOT / "tests" / "faults" / "flow_ck2g_period.patch"
    subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(patch)], check=True)
    env = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_DIR", "WORK_HOME")}
    env |= {"PYTHONPATH": str(copy / "python"), "NUM_CORES": "1"}
    result = subprocess.run([sys.executable, "-m", "laokeen.flow", "--work", str(tmp_path / "work")],
                            capture_output=True, text=True, cwd=copy, env=env)
    assert result.returncode == 1
    assert "clock ck2g has a period of 5 ns instead of 0.5 ns" in result.stderr
    assert "slack" not in result.stdout
    assert not (tmp_path / "work" / flow.STAMP).exists()


# the layout and its stamp

def project_copy(folder):
    for name in ("rtl", "flow"):
        shutil.copytree(flow.ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def stamped_layout(work, digest):
    for kind, name in flow.LAYOUT_FILES:
        path = flow.design_folder(work, kind) / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
    (work / flow.STAMP).write_text(digest + "\n")


def layout_stub(folder, fail_at=""):
    """A flow script that logs its targets and leaves empty layout files after finish."""
    made = " ".join(f"$WORK_HOME/{kind}/asap7/rx_ctrl/base/{name}" for kind, name in flow.LAYOUT_FILES)
    return stub(folder, f'echo "$1" >> {folder}/calls\n'
                        f'[[ "$1" == "{fail_at}" ]] && exit 3\n'
                        f'if [[ "$1" == finish ]]; then for path in {made}; do mkdir -p "$(dirname "$path")"; '
                        f'touch "$path"; done; fi\nexit 0')


def test_stamp_follows_every_input(tmp_path):
    root = project_copy(tmp_path / "copy")
    first = flow.stamp(root, version="asap7 1")
    assert first == flow.stamp(root, version="asap7 1")
    assert first != flow.stamp(root, version="asap7 2")
    for path in (root / "rtl" / "cdr.sv", root / "flow" / "rx_ctrl.sdc", root / "flow" / "config.mk"):
        text = path.read_text()
        path.write_text(text.replace("\n", "\n\n", 1))
        assert flow.stamp(root, version="asap7 1") != first, path.name
        path.write_text(text)
    assert flow.stamp(root, version="asap7 1") == first
    (root / "flow" / "extra.tcl").write_text("")
    assert flow.stamp(root, version="asap7 1") != first


def test_stamp_changes_under_the_layout_fault(tmp_path):
    root = project_copy(tmp_path / "copy")
    work = root / "build" / "flow"
    clean = flow.stamp(root)
    stamped_layout(work, clean)
    assert flow.layout_current(work, clean)
    patch = flow.ROOT / "tests" / "faults" / "flow_adder_map.patch"
    subprocess.run(["patch", "-s", "-p1", "--batch", "--forward", "-d", str(root), "-i", str(patch)], check=True)
    patched = flow.stamp(root)
    assert patched != clean
    assert not flow.layout_current(work, patched)


def test_missing_or_stale_layout_is_not_current(tmp_path):
    work = tmp_path / "work"
    assert not flow.layout_current(work, "0" * 64)
    stamped_layout(work, "0" * 64)
    assert flow.layout_current(work, "0" * 64)
    assert not flow.layout_current(work, "1" * 64)
    for kind, name in flow.LAYOUT_FILES:
        path = flow.design_folder(work, kind) / name
        path.unlink()
        assert not flow.layout_current(work, "0" * 64), name
        path.write_text("")


def test_missing_report_means_a_rebuild(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "check_floorplan", lambda *args: None)
    root = project_copy(tmp_path / "copy")
    work = tmp_path / "work"
    digest = flow.stamp(root)
    stamped_layout(work, digest)
    script = layout_stub(tmp_path)
    assert not flow.layout(work, script=script, root=root)
    assert not (tmp_path / "calls").exists()
    (flow.design_folder(work, "reports") / "5_route_drc.rpt").unlink()
    assert flow.layout(work, script=script, root=root)
    assert (tmp_path / "calls").read_text().split() == ["floorplan", "finish"]
    assert flow.layout_current(work, digest)


@pytest.mark.parametrize("step", ["floorplan", "finish"])
def test_failed_build_leaves_no_valid_stamp(tmp_path, monkeypatch, step):
    monkeypatch.setattr(flow, "check_floorplan", lambda *args: None)
    root = project_copy(tmp_path / "copy")
    work = tmp_path / "work"
    stamped_layout(work, flow.stamp(root))
    sdc = root / "flow" / "rx_ctrl.sdc"
    sdc.write_text(sdc.read_text() + "\n")
    with pytest.raises(flow.FlowError, match=f"{step} failed with exit code 3"):
        flow.layout(work, script=layout_stub(tmp_path, fail_at=step), root=root)
    assert not (work / flow.STAMP).exists()
    assert not flow.layout_current(work, flow.stamp(root))


def test_bench_says_where_its_layout_came_from(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "check_floorplan", lambda *args: None)
    monkeypatch.setattr(flow, "figures", lambda *args: None)
    root = project_copy(tmp_path / "copy")
    work = tmp_path / "work"
    script = layout_stub(tmp_path)
    flow.bench(work, script=script, root=root)
    assert "layout built here" in capsys.readouterr().err
    flow.bench(work, script=script, root=root)
    assert "layout reused from" in capsys.readouterr().err
    assert (tmp_path / "calls").read_text().split() == ["floorplan", "finish"]


def test_lock_holds_off_a_second_process(tmp_path):
    work = tmp_path / "work"
    probe = ("import fcntl, sys\n"
             "with open(sys.argv[1], 'a') as handle:\n"
             "    try:\n"
             "        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)\n"
             "    except BlockingIOError:\n"
             "        sys.exit(9)\n")
    with flow.locked(work):
        assert subprocess.run([sys.executable, "-c", probe, str(work / flow.LOCK)]).returncode == 9
    assert subprocess.run([sys.executable, "-c", probe, str(work / flow.LOCK)]).returncode == 0


def test_flow_step_drops_the_stamp_and_timing_keeps_it(tmp_path):
    (tmp_path / "Makefile").write_text("%:\n\t@true\n")
    work = tmp_path / "work"
    work.mkdir()
    env = os.environ | {"FLOW_HOME": str(tmp_path), "WORK_HOME": str(work)}
    (work / flow.STAMP).write_text("0" * 64 + "\n")
    subprocess.run([str(flow.SCRIPT), "run", "RUN_SCRIPT=x.tcl"], env=env, check=True, capture_output=True)
    assert (work / flow.STAMP).exists()
    subprocess.run([str(flow.SCRIPT), "do-5_2_route"], env=env, check=True, capture_output=True)
    assert not (work / flow.STAMP).exists()
