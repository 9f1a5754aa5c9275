"""Flow bench: rx_ctrl through the kit's stock OpenROAD flow, timed one corner at a time, with its routing violations."""

import argparse
import fcntl
import hashlib
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "flow" / "run.sh"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
PLATFORM = "asap7"
DESIGN = "rx_ctrl"
VARIANT = "base"
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

# what the bench reads of a layout, by flow folder
LAYOUT_FILES = (("results", "2_floorplan.odb"), ("results", "6_final.odb"), ("results", "6_final.spef"),
                ("logs", "6_report.json"), ("logs", "5_2_route.json"), ("reports", "5_route_drc.rpt"))
STAMP = "layout.stamp"
LOCK = "layout.lock"
TOOLS = (("openroad", "-version"), ("yosys", "-V"))

# each corner's libraries carry its process corner in their names
CORNERS = {"slow": "_SS_", "fast": "_FF_"}
TIME_UNITS_NS = {"1ps": 1e-3, "1ns": 1.0}

# clocks of rx_ctrl: name, period in ns and the pin where each is made
CLOCKS = {"ck2g": (0.5, "ck2g"), "ck1g": (1.0, "u_word_deser.u_ck1g_driver/Y")}
GROUPS = ("ck2g", "ck1g")
INFINITE = 1e29

# the flow times both corners in one session, which moves a divided clock's latency a little;
# figures further apart than this point to a fault in one of the two timings
AGREEMENT_NS = 0.025


class FlowError(RuntimeError):
    pass


def bus(name, width):
    return [f"{name}[{index}]" for index in range(width)]


def port_clocks():
    """Every port of rx_ctrl but ck2g, with the clock that must time it."""
    on_ck2g = bus("din", 8) + bus("ein", 8) + ["rst_n", "ck1g"]
    on_ck1g = (["cmp"] + bus("reg_addr", 4) + bus("reg_wdata", 16) + ["reg_we"]
               + bus("data", 16) + bus("err", 16) + bus("pi_q", 16) + ["pi_si", "pi_sq"]
               + bus("lad_rd", 6) + bus("lad_th", 6) + ["pk_en", "pk_rst", "pk_pol", "pk_ref"] + bus("pk_rng", 2)
               + ["bc_valid"] + bus("bc_mode", 2) + bus("bc_pre", 3) + bus("bc_post", 5)
               + bus("reg_rdata", 16) + ["trained", "locked", "fail"])
    return {name: "ck2g" for name in on_ck2g} | {name: "ck1g" for name in on_ck1g}


@dataclass
class Port:
    direction: str
    clocks: dict = field(default_factory=dict)


@dataclass
class Timing:
    stage: str
    corner: str
    unit_ns: float
    libraries: list
    periods: dict
    sources: dict
    ports: dict
    setup_warnings: list
    groups: dict
    setup: float
    hold: float

    def ns(self, value):
        return value * self.unit_ns


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is no number") from None
    if not math.isfinite(value) or abs(value) >= INFINITE:
        raise FlowError(f"{what} is infinite ({text}), so nothing is timed there")
    return value


def sections(text):
    found, name = {}, None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in found:
                raise FlowError(f"section '{name}' appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
        elif line.strip() and not line.startswith("#"):
            raise FlowError(f"text ahead of the first section: '{line}'")
    if "end" not in found:
        raise FlowError("the report has no end, so it was cut short")
    return found


CLOCK_ROW = re.compile(r"^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(?:\s+\(generated\))?$")
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)$")
WORST = re.compile(r"^worst slack (max|min) (\S+)$")
PORT = re.compile(r"^port (\S+) (in|out)$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)$")
START = re.compile(r"^Startpoint: (\S+) \(input port clocked by (\S+)\)$")
END = re.compile(r"^Endpoint: (\S+) \(output port clocked by (\S+)\)$")


def parse_header(lines, stage, corner):
    units, libraries = None, []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0] == "time":
            if words[1] not in TIME_UNITS_NS:
                raise FlowError(f"unknown time unit '{words[1]}'")
            units = TIME_UNITS_NS[words[1]]
        elif len(words) == 2 and words[0] == "library":
            libraries.append(words[1])
    if units is None:
        raise FlowError("the report gives no time unit")
    if not libraries:
        raise FlowError("the report names no library")
    wrong = [name for name in libraries if CORNERS[corner] not in name]
    if wrong:
        raise FlowError(f"the {corner} corner read {', '.join(wrong)}")
    return units, libraries


def parse_clocks(lines):
    periods, sources = {}, {}
    rows = [line for line in lines if line.strip() and not line.startswith(("Clock ", "---"))]
    for line in rows:
        if line.startswith("clock "):
            words = line.split()
            if len(words) < 4 or words[2] != "sources":
                raise FlowError(f"unread clock line '{line}'")
            sources[words[1]] = words[3:]
            continue
        match = CLOCK_ROW.match(line)
        if not match:
            raise FlowError(f"unread clock line '{line}'")
        periods[match.group(1)] = number(match.group(2), f"period of {match.group(1)}")
    if set(periods) != set(sources):
        raise FlowError(f"clock table {sorted(periods)} and sources {sorted(sources)} disagree")
    return periods, sources


def parse_ports(lines):
    ports, name, kind = {}, None, None
    for line in lines:
        if match := PORT.match(line):
            name = match.group(1)
            if name in ports:
                raise FlowError(f"port {name} is listed twice")
            ports[name] = Port(match.group(2))
            kind = None
        elif match := PATH_TYPE.match(line):
            if name is None or kind is None:
                raise FlowError(f"path type outside a path: '{line}'")
            if match.group(1) in ports[name].clocks:
                raise FlowError(f"port {name} has two {match.group(1)} paths")
            ports[name].clocks[match.group(1)] = kind
            kind = None
        elif match := (START if name and ports[name].direction == "in" else END).match(line):
            if match.group(1) != name:
                raise FlowError(f"path of {match.group(1)} under port {name}")
            kind = match.group(2)
    return ports


def parse_group(lines):
    text = "\n".join(lines)
    if "No paths found." in text:
        return None
    slacks = [match for line in lines if (match := SLACK.match(line))]
    if len(slacks) != 1:
        raise FlowError(f"{len(slacks)} slack lines in one path")
    return number(slacks[0].group(1), "group slack")


def parse_worst(lines):
    worst = {}
    for line in lines:
        if match := WORST.match(line.strip()):
            worst[match.group(1)] = number(match.group(2), f"worst {match.group(1)} slack")
        elif line.strip() and not line.startswith("tns "):
            raise FlowError(f"unread line in the worst slacks: '{line}'")
    for side in ("max", "min"):
        if side not in worst:
            raise FlowError(f"no worst {side} slack")
    return worst["max"], worst["min"]


def parse_timing(text, stage, corner):
    """The flow's STA report of one stage and corner (flow/sta.tcl), in the report's own units."""
    if corner not in CORNERS:
        raise FlowError(f"unknown corner {corner}")
    found = sections(text)
    header = f"stage {stage} corner {corner}"
    if header not in found:
        raise FlowError(f"the report is not the {stage} stage at the {corner} corner")
    for name in ("clocks", "ports", "check_setup", "worst"):
        if name not in found:
            raise FlowError(f"the report has no {name} section")
    unit_ns, libraries = parse_header(found[header], stage, corner)
    periods, sources = parse_clocks(found["clocks"])
    groups = {}
    for name, lines in found.items():
        if name.startswith("group "):
            words = name.split()
            if len(words) != 3 or words[2] not in ("setup", "hold"):
                raise FlowError(f"unknown section '{name}'")
            groups[(words[1], words[2])] = parse_group(lines)
    setup, hold = parse_worst(found["worst"])
    return Timing(stage, corner, unit_ns, libraries, periods, sources, parse_ports(found["ports"]),
                  [line for line in found["check_setup"] if line.strip()], groups, setup, hold)


def check_constraints(timing, expected=None):
    """Both clocks at their periods on their pins, and every port timed at both ends by its own clock."""
    expected = port_clocks() if expected is None else expected
    for name, (period_ns, pin) in CLOCKS.items():
        if name not in timing.periods:
            raise FlowError(f"clock {name} is missing")
        period = timing.ns(timing.periods[name])
        if not math.isclose(period, period_ns, rel_tol=1e-6):
            raise FlowError(f"clock {name} has a period of {period:g} ns instead of {period_ns:g} ns")
        if timing.sources[name] != [pin]:
            raise FlowError(f"clock {name} is made at {' '.join(timing.sources[name])} instead of {pin}")
    extra = sorted(set(timing.periods) - set(CLOCKS))
    if extra:
        raise FlowError(f"unexpected clocks {', '.join(extra)}")
    if timing.setup_warnings:
        raise FlowError(f"check_setup: {timing.setup_warnings[0]}")

    missing = sorted(set(expected) - set(timing.ports))
    if missing:
        raise FlowError(f"the report leaves out ports {', '.join(missing[:4])}")
    for name, port in timing.ports.items():
        for side in ("max", "min"):
            clock = port.clocks.get(side)
            if clock is None:
                raise FlowError(f"port {name} has no {side} delay, so it is unconstrained")
            wanted = expected.get(name)
            if clock != wanted and (wanted is not None or clock not in CLOCKS):
                raise FlowError(f"port {name} is timed against {clock} instead of {wanted or 'a clock of rx_ctrl'}")
    for group in GROUPS:
        for check in ("setup", "hold"):
            if (group, check) not in timing.groups:
                raise FlowError(f"the report has no {check} path of {group}")
            if timing.groups[(group, check)] is None:
                raise FlowError(f"no {check} path is timed in {group}")


def check_slacks(timing):
    """The worst slacks, which no group may undercut."""
    for check, worst in (("setup", timing.setup), ("hold", timing.hold)):
        slacks = [slack for (group, kind), slack in timing.groups.items() if kind == check and slack is not None]
        if slacks and min(slacks) < worst - 0.01:
            raise FlowError(f"a {check} path of {min(slacks)} lies below the worst {check} slack of {worst}")
    return timing.ns(timing.setup), timing.ns(timing.hold)


VIOLATION = re.compile(r"^violation type: \S.*$")
VIOLATION_DETAIL = re.compile(r"^\s*(srcs:.*|bbox = .*|comment:.*|congestion information:.*)$")


def parse_drc(text):
    """Violations in the detailed router's DRC report; an empty report has none."""
    count = 0
    for line in text.splitlines():
        if VIOLATION.match(line):
            count += 1
        elif line.strip() and not line.startswith("#") and not VIOLATION_DETAIL.match(line):
            raise FlowError(f"unread line in the DRC report: '{line}'")
    return count


def flow_metric(text, key):
    """One number from a metrics file that the flow writes beside its logs."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"unread metrics: {error}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"the flow's metrics have no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{key} is '{value}', no number")
    return number(str(value), key)


def check_agreement(slacks, setup_ns, hold_ns):
    """The worst of the corners against the flow's own worst slacks, all in ns."""
    for index, (check, flow_ns) in enumerate((("setup", setup_ns), ("hold", hold_ns))):
        worst = min(values[index] for values in slacks.values())
        if abs(worst - flow_ns) > AGREEMENT_NS:
            raise FlowError(f"the worst {check} slack of the corners, {worst:.4f} ns, is not the flow's own {flow_ns:.4f} ns")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def work_home(root=ROOT):
    return Path(root) / "build" / "flow"


def design_folder(work, kind):
    return Path(work) / kind / PLATFORM / DESIGN / VARIANT


def run_step(script, arguments, log, env=None):
    """One call of the flow script; its output goes to the log, and a failure raises."""
    with open(log, "a") as stream:
        stream.write(f"\n### {script} {' '.join(arguments)}\n")
        stream.flush()
        result = subprocess.run([str(script), *arguments], stdout=stream, stderr=subprocess.STDOUT,
                                cwd=ROOT, env=env)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise FlowError(f"{' '.join(arguments)} failed with exit code {result.returncode}:\n" + "\n".join(tail))


def run_sta(work, stage, corner, log, script=SCRIPT):
    env = os.environ | {"STA_STAGE": stage, "STA_CORNER": corner, "WORK_HOME": str(work)}
    run_step(script, ["run", f"RUN_SCRIPT={STA_SCRIPT}", f"RUN_LOG_NAME_STEM=sta_{stage}_{corner}"], log, env)
    report = design_folder(work, "reports") / f"sta_{stage}_{corner}.rpt"
    return parse_timing(read(report), stage, corner)


def flow_inputs(root=ROOT):
    """Every project file that the flow reads: the RTL and the flow folder, SDC included."""
    root = Path(root)
    files = sorted((root / "rtl").glob("*.sv"))
    if not files:
        raise FlowError(f"{root / 'rtl'} holds no RTL")
    scripts = sorted(path for path in (root / "flow").rglob("*") if path.is_file() and "__pycache__" not in path.parts)
    if not scripts:
        raise FlowError(f"{root / 'flow'} is empty")
    return files + scripts


def platform_version(tools=TOOLS):
    """The installed flow and kit as far as they can be named cheaply: the tools' versions and the
    platform's configuration."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set")
    lines = [f"flow {home}"]
    for path in (Path(home) / "Makefile", Path(home) / "platforms" / PLATFORM / "config.mk"):
        lines.append(f"{path.name} {hashlib.sha256(read(path).encode()).hexdigest()}")
    for tool, option in tools:
        try:
            result = subprocess.run([tool, option], capture_output=True, text=True, timeout=60)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise FlowError(f"{tool} {option}: {error}") from None
        if result.returncode != 0 or not result.stdout.strip():
            raise FlowError(f"{tool} {option} gave no version")
        lines.append(f"{tool} {result.stdout.strip()}")
    return "\n".join(lines)


def stamp(root=ROOT, version=None):
    """Hash of the flow's inputs, each under its path in the project, and of the installed flow."""
    root = Path(root)
    digest = hashlib.sha256()
    for path in flow_inputs(root):
        content = path.read_bytes()
        digest.update(f"{path.relative_to(root)} {len(content)}\n".encode())
        digest.update(content)
    digest.update((platform_version() if version is None else version).encode())
    return digest.hexdigest()


def layout_current(work, digest):
    """True only if the folder's stamp is this digest and every file that the bench reads is there."""
    path = Path(work) / STAMP
    if not path.is_file() or path.read_text().strip() != digest:
        return False
    return all((design_folder(work, kind) / name).is_file() for kind, name in LAYOUT_FILES)


@contextmanager
def locked(work):
    """Exclusive use of a flow folder, held until the block ends; a second process waits."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    with open(work / LOCK, "a") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            print(f"flow: waiting for the layout in {work}", file=sys.stderr, flush=True)
            fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def check_floorplan(work, log, script=SCRIPT):
    # constraints first, on the floorplan, where a slip costs least
    for corner in CORNERS:
        check_constraints(run_sta(work, "floorplan", corner, log, script))
        print(f"flow: {corner} constraints read back after floorplan", file=sys.stderr, flush=True)


def build(work, digest, log, keep=False, script=SCRIPT):
    """The flow from RTL to the finished layout; the stamp is written only once every step has passed."""
    work = Path(work)
    (work / STAMP).unlink(missing_ok=True)
    if not keep:
        for name in FLOW_FOLDERS:
            shutil.rmtree(design_folder(work, name), ignore_errors=True)
    env = os.environ | {"WORK_HOME": str(work)}
    run_step(script, ["floorplan"], log, env)
    check_floorplan(work, log, script)
    run_step(script, ["finish"], log, env)
    missing = [name for kind, name in LAYOUT_FILES if not (design_folder(work, kind) / name).is_file()]
    if missing:
        raise FlowError(f"the flow ended without {', '.join(missing)}")
    (work / STAMP).write_text(digest + "\n")


def layout(work, keep=False, script=SCRIPT, root=ROOT):
    """Build the layout into the folder unless its stamp shows it current."""
    work = Path(work)
    with locked(work):
        digest = stamp(root)
        log = work / "flow.log"
        if not keep and layout_current(work, digest):
            print(f"flow: layout in {work} is current (stamp {digest[:12]})", file=sys.stderr)
            return False
        log.write_text("")
        build(work, digest, log, keep, script)
        print(f"flow: layout built in {work} (stamp {digest[:12]})", file=sys.stderr)
        return True


def bench(work, keep=False, out=sys.stdout, script=SCRIPT, root=ROOT):
    work = Path(work)
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    with locked(work):
        digest = stamp(root)
        log = work / "flow.log"
        if not keep and layout_current(work, digest):
            with open(log, "a") as stream:
                stream.write(f"\n### layout reused, stamp {digest}\n")
            print(f"flow: layout reused from {work} (stamp {digest[:12]})", file=sys.stderr, flush=True)
            check_floorplan(work, log, script)
        else:
            log.write_text("")
            print(f"flow: layout built here in {work} (stamp {digest[:12]})", file=sys.stderr, flush=True)
            build(work, digest, log, keep, script)
        figures(work, log, out, script)

    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = end.ru_utime - start.ru_utime + end.ru_stime - start.ru_stime
    print(f"flow: {cpu / 60:.1f} CPU minutes in the flow and its timing", file=sys.stderr)


def figures(work, log, out=sys.stdout, script=SCRIPT):
    slacks = {}
    for corner in CORNERS:
        timing = run_sta(work, "final", corner, log, script)
        check_constraints(timing)
        slacks[corner] = check_slacks(timing)
    logs = design_folder(work, "logs")
    finish = read(logs / "6_report.json")
    check_agreement(slacks, timing.ns(flow_metric(finish, "finish__timing__setup__ws")),
                    timing.ns(flow_metric(finish, "finish__timing__hold__ws")))
    violations = parse_drc(read(design_folder(work, "reports") / "5_route_drc.rpt"))
    counted = flow_metric(read(logs / "5_2_route.json"), "detailedroute__route__drc_errors")
    if counted != violations:
        raise FlowError(f"the DRC report lists {violations} violations and the router counted {counted:g}")

    for corner in CORNERS:
        setup, hold = slacks[corner]
        print(f"setup_slack_{corner}_ns = {setup:.4f}", file=out)
        print(f"hold_slack_{corner}_ns = {hold:.4f}", file=out)
    print(f"route_violations = {violations}", file=out, flush=True)


# routing layers of the kit's GDS with the colours they are drawn in, lowest first
ROUTING_LAYERS = [("20/0", 0x74b9ff), ("30/0", 0xff7675), ("40/0", 0x00b894), ("50/0", 0xfdcb6e),
                  ("60/0", 0xa29bfe), ("70/0", 0xe17055)]


def plot(gds, out, size=640):
    """The routed block, metal layers only; needs the klayout module ($PYTHON_EXE)."""
    import klayout.lay as lay

    gds = Path(gds)
    if not gds.is_file():
        raise FlowError(f"{gds} is missing: run the flow bench first")
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false"),
                       ("cell-box-visible", "false")):
        view.set_config(key, value)
    view.clear_layers()
    for source, colour in ROUTING_LAYERS:
        layer = lay.LayerProperties()
        layer.source = f"{source}@1"
        layer.fill_color = colour
        layer.frame_color = colour
        layer.dither_pattern = 0
        view.insert_layer(view.begin_layers(), layer)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(out), size, size, 0, 1, 0, view.box(), False)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run rx_ctrl through the stock flow and print its slacks and violations.")
    parser.add_argument("--work", type=Path, help="flow folder (default: build/flow)")
    parser.add_argument("--keep", action="store_true", help="run the flow over what an earlier run left in the folder")
    commands = parser.add_subparsers(dest="command")
    commands.add_parser("layout", help="build the layout and its stamp, without the bench's timing")
    drawing = commands.add_parser("plot", help="draw the routed block as a PNG")
    drawing.add_argument("--out", type=Path, default=ROOT / "doc" / "rx_ctrl_layout.png")
    args = parser.parse_args(argv)
    work = (args.work or work_home()).resolve()
    try:
        if args.command == "plot":
            plot(design_folder(work, "results") / "6_final.gds", args.out)
        elif args.command == "layout":
            layout(work, args.keep)
        else:
            bench(work, args.keep)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
