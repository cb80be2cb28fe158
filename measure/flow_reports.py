"""Controller figures from the OpenROAD flow's reports."""

import json
import re

CORNERS = ("slow", "fast")
READ_CORNERS = ("typ", "slow", "fast")
TYPICAL_SUPPLY = 1.2

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def sections(text):
    """Split a report at its '== heading' lines."""
    found = {}
    heading = None
    for line in text.splitlines():
        if line.startswith("== "):
            heading = line[3:].strip()
            if heading in found:
                raise ReportError(f"section '{heading}' appears twice")
            found[heading] = []
        elif heading is not None:
            found[heading].append(line)
    return {name: "\n".join(lines) for name, lines in found.items()}


def section(found, name):
    if name not in found:
        raise ReportError(f"no section '{name}' in the report")
    return found[name]


def worst_slack(table):
    """The least slack of a slack_only table, over every path group."""
    lines = table.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(r"^Group\s+Slack\s*$", line)]
    if len(starts) != 1:
        raise ReportError("no single 'Group Slack' table")
    rows = lines[starts[0] + 1:]
    if not rows or not re.match(r"^-+$", rows[0].strip()):
        raise ReportError("slack table has no rule under its heading")

    slacks = []
    for line in rows[1:]:
        if not line.strip():
            break
        match = re.match(rf"^(\S.*?)\s+({NUMBER})\s*$", line)
        if not match:
            raise ReportError(f"unparsed slack row: {line!r}")
        slacks.append(float(match.group(2)))
    if not slacks:
        raise ReportError("slack table has no path group")
    return min(slacks)


def clock_to_output(paths):
    """The longest launch-edge-to-output delay over full_clock_expanded paths."""
    blocks = re.split(r"^(?=Startpoint:)", paths, flags=re.M)
    delays = []
    for block in blocks:
        if not block.startswith("Startpoint:"):
            continue
        endpoint = re.search(r"^Endpoint: (\S+) \(output port", block, re.M)
        if not endpoint:
            raise ReportError("a clock-to-output path does not end on an output port")
        edge = re.search(rf"^\s+{NUMBER}\s+({NUMBER})\s+clock \S+ \((?:rise|fall) edge\)", block, re.M)
        arrival = re.search(rf"^\s+({NUMBER})\s+data arrival time", block, re.M)
        if not edge or not arrival:
            raise ReportError(f"no launch edge or arrival on the path to {endpoint.group(1)}")
        delays.append(float(arrival.group(1)) - float(edge.group(1)))
    if not delays:
        raise ReportError("no clock-to-output path")
    return max(delays)


def total_power(table, where):
    """Total power in W from the Total row of one report_power table."""
    total = re.search(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s", table, re.M)
    if not total:
        raise ReportError(f"no Total row in the power table of {where}")
    return float(total.group(1))


def corner_power(finish, corner):
    """Total power in W of one corner's report_power table in the final report."""
    headings = list(re.finditer(r"^\S.* report_power\s*$", finish, re.M))
    if not headings:
        raise ReportError("no report_power section in the final report")
    tables = finish[headings[-1].end():]
    found = re.findall(rf"^Corner: {re.escape(corner)}\s*$(.*?)(?=^Corner: |\Z)", tables, re.M | re.S)
    if len(found) != 1:
        raise ReportError(f"no single power table for corner {corner}")
    return total_power(found[0], f"corner {corner}")


def unannotated_pins(activity):
    """Pins that read_vcd left at the default activity, after checking that it annotated any."""
    counts = dict(re.findall(r"^(vcd|unannotated)\s+(\d+)\s*$", activity, re.M))
    if "vcd" not in counts or "unannotated" not in counts:
        raise ReportError("no vcd and unannotated counts in the activity section")
    if int(counts["vcd"]) == 0:
        raise ReportError("read_vcd annotated no pin")
    return int(counts["unannotated"])


def read_power(report):
    """Read-phase power in W at each corner, every pin's activity taken from the simulation."""
    found = sections(report)
    unannotated = unannotated_pins(section(found, "activity"))
    if unannotated:
        raise ReportError(f"{unannotated} pins left at the default activity")
    powers = {}
    for corner in READ_CORNERS:
        table = section(found, f"power {corner}")
        if not re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$", table, re.M):
            raise ReportError(f"power table of {corner} has no column heading")
        powers[corner] = total_power(table, f"the read phase at {corner}")
        if powers[corner] <= 0:
            raise ReportError(f"read-phase power at {corner} is {powers[corner]} W")
    return powers


def read_figures(report):
    """The read-phase figures, with the current drawn at the typical supply."""
    powers = read_power(report)
    result = {f"read_power_{corner}_uw": powers[corner] * 1e6 for corner in READ_CORNERS}
    result["read_current_typ_ua"] = powers["typ"] / TYPICAL_SUPPLY * 1e6
    return result


def route_violations(metrics, drc):
    """Detailed-route DRC errors and antenna nets, the DRC count checked against its report."""
    try:
        values = json.loads(metrics)
        errors = int(values["detailedroute__route__drc_errors"])
        antennas = int(values["detailedroute__antenna__violating__nets"])
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"route metrics unreadable: {error}") from error
    listed = len(re.findall(r"^\s*violation type:", drc, re.M))
    if listed != errors:
        raise ReportError(f"route DRC report lists {listed} violations, its metrics {errors}")
    return errors + antennas


def figures(corner_report, finish_report, route_metrics, route_drc):
    """Every figure of the flow run, from the texts of its reports."""
    found = sections(corner_report)
    result = {"route_violations": route_violations(route_metrics, route_drc)}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = worst_slack(section(found, f"setup {corner}"))
        result[f"hold_slack_{corner}_ns"] = worst_slack(section(found, f"hold {corner}"))
    result["clk_to_q_ns"] = clock_to_output(section(found, "clock to output slow"))
    result["clk_to_q_fast_ns"] = clock_to_output(section(found, "clock to output fast"))
    result["power_uw"] = corner_power(finish_report, "slow") * 1e6
    result["power_fast_uw"] = corner_power(finish_report, "fast") * 1e6
    return result
