#!/usr/bin/env python3
"""Type out OpenROAD flow reports of known answer, in the layout of the flow's own."""

import json
import pathlib

HERE = pathlib.Path(__file__).resolve().parent / "flow"


def slack_table(rows):
    lines = ["Group                                    Slack", "-" * 46]
    lines += [f"{group:<36}{slack:>10.4f}" for group, slack in rows]
    return "\n".join(lines) + "\n\n"


def output_path(endpoint, edge, arrival):
    return f"""Startpoint: magnitude[0][15]$_DFFE_PP_
            (rising edge-triggered flip-flop clocked by clk')
Endpoint: {endpoint} (output port clocked by clk)
Path Group: clk
Path Type: max
Corner: slow

Fanout     Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------------
                          {edge:.4f}    {edge:.4f}   clock clk' (rise edge)
                          0.0000    {edge:.4f}   clock source latency
     1    0.0100    0.0300    0.0100    {edge + 0.01:.4f} v clk (in)
                  0.0700    0.0000    {arrival - 0.47:.4f} ^ magnitude[0][15]$_DFFE_PP_/CLK (sg13g2_dfrbpq_2)
     2    0.0200    0.0700    0.3400    {arrival - 0.13:.4f} ^ magnitude[0][15]$_DFFE_PP_/Q (sg13g2_dfrbpq_2)
     1    0.0100    0.0300    0.1300    {arrival:.4f} ^ output66/X (sg13g2_buf_8)
                  0.0300    0.0000    {arrival:.4f} ^ {endpoint} (out)
                                  {arrival:.4f}   data arrival time

                         10.0000   10.0000   clock clk (rise edge)
                          0.0000   10.0000   clock network delay (propagated)
                         -3.5000    6.5000   output external delay
                                  6.5000   data required time
-----------------------------------------------------------------------------
                                  6.5000   data required time
                                 -{arrival:.4f}   data arrival time
-----------------------------------------------------------------------------
                                  {6.5 - arrival:.4f}   slack (MET)


"""


def corner_report(slow_setup, slow_hold, fast_setup, fast_hold, slow_paths, fast_paths):
    text = "== setup slow\n" + slack_table(slow_setup)
    text += "== hold slow\n" + slack_table(slow_hold)
    text += "== clock to output slow\n" + "".join(output_path(*path) for path in slow_paths)
    text += "== setup fast\n" + slack_table(fast_setup)
    text += "== hold fast\n" + slack_table(fast_hold)
    text += "== clock to output fast\n" + "".join(output_path(*path) for path in fast_paths)
    return text


def power_table(corner, total):
    return f"""Corner: {corner}
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             2.17e-04   5.67e-06   1.20e-07   2.23e-04  56.6%
Combinational          3.59e-05   3.06e-05   2.90e-07   6.67e-05  17.0%
Clock                  6.16e-05   4.22e-05   3.77e-08   1.04e-04  26.4%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  3.15e-04   7.85e-05   4.48e-07   {total:.2e} 100.0%
                          79.9%      19.9%       0.1%
"""


def finish_report(slow_total, fast_total):
    # a path report ahead of the power tables names its corner too
    heading = "\n" + "=" * 74 + "\nfinish {}\n" + "-" * 74 + "\n"
    text = heading.format("report_checks -path_delay max")
    text += "Startpoint: rst_n (input port clocked by clk)\nPath Type: max\nCorner: slow\n\n"
    text += "Total                  1.00e+00   1.00e+00   1.00e+00   9.99e+00 100.0%\n"
    text += heading.format("report_power")
    return text + power_table("slow", slow_total) + power_table("fast", fast_total)


def read_power_table(total):
    return f"""Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           1.9209e-05 0.0000e+00 2.6421e-08 1.9236e-05  10.1%
Combinational        2.0244e-05 3.0049e-05 5.7465e-08 5.0350e-05  26.5%
Clock                9.7581e-05 2.2710e-05 1.6963e-08 1.2031e-04  63.4%
Macro                0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
Pad                  0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
----------------------------------------------------------------
Total                1.3703e-04 5.2759e-05 1.0085e-07 {total:.4e} 100.0%
                          72.2%      27.8%       0.1%
"""


def read_power_report(totals, unannotated=()):
    text = f"== activity\nvcd          1189\nunannotated {len(unannotated):>5}\nUnannotated pins:\n"
    text += "".join(f"  {pin}\n" for pin in unannotated)
    for corner, total in totals:
        text += f"== power {corner}\n" + read_power_table(total)
    return text


def route_metrics(errors, antennas):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 109,
                       "detailedroute__route__drc_errors": errors,
                       "detailedroute__antenna__violating__nets": antennas}, indent=1)


def drc_report(count):
    entry = ("violation type: Metal Spacing\n\tsrcs: net:VDD net:clk\n"
             "\tbbox = (140.2400, 68.1400) - (140.5400, 68.3600) on Layer Metal3\n")
    return entry * count


def write(name, text):
    HERE.mkdir(exist_ok=True)
    (HERE / name).write_text(text)
    print(f"wrote flow/{name}")


def main():
    slow_paths = [("trim[18]", 5.0, 6.3614), ("ready", 5.0, 6.1002)]
    fast_paths = [("trim[3]", 5.0, 5.6021), ("cal", 5.0, 5.7130)]

    # worst group last at slow, first at fast; longest output first at slow, last at fast
    write("corners.rpt", corner_report(
        [("path delay", 4.6330), ("clk", -0.0512)], [("clk", 0.4260)],
        [("clk", 0.2362), ("path delay", 4.8544)], [("clk", 0.1418), ("asynchronous", 0.3000)],
        slow_paths, fast_paths))
    write("finish.rpt", finish_report(3.94e-4, 6.04e-4))
    write("route_clean.json", route_metrics(0, 0))
    write("route_clean_drc.rpt", drc_report(0))
    write("route_dirty.json", route_metrics(2, 1))
    write("route_dirty_drc.rpt", drc_report(2))

    # read phase, typ between slow and fast, and written in another order than measured
    write("read_power.rpt", read_power_report([("slow", 1.4906e-4), ("typ", 1.8989e-4), ("fast", 2.3384e-4)]))

    # garbled and short reports
    good = (HERE / "corners.rpt").read_text()
    write("corners_no_fast_hold.rpt", good.split("== hold fast")[0])
    write("corners_garbled_row.rpt", good.replace("clk                                    -0.0512",
                                                  "clk                                    n/a"))
    write("corners_no_arrival.rpt", good.replace("6.3614   data arrival time", "6.3614   data"))
    write("corners_empty_table.rpt", good.replace(
        "Group                                    Slack\n" + "-" * 46 + "\n"
        "clk                                     0.4260", "Group                                    Slack\n" + "-" * 46))
    write("finish_no_total.rpt", (HERE / "finish.rpt").read_text().replace("Total                  3.15e-04",
                                                                            "Totals                 3.15e-04"))
    read = (HERE / "read_power.rpt").read_text()
    write("read_power_no_fast.rpt", read.split("== power fast")[0])
    write("read_power_garbled_total.rpt", read.replace("1.0085e-07 1.8989e-04", "1.0085e-07 n/a"))
    write("read_power_unannotated.rpt", read_power_report(
        [("typ", 1.8989e-4), ("slow", 1.4906e-4), ("fast", 2.3384e-4)], ["_185_/Y", "clkbuf_0_gclk/X"]))


if __name__ == "__main__":
    main()
