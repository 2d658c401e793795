#!/usr/bin/env python3
"""Write timing_slow_worse.rpt, the flow report case of tests/test_flow.py."""
import os

CORNERS = {
    "slow": dict(setup=[47.85, 46.2251], hold=[0.9239, 0.6045],
                 arrivals=[1.9000, 1.9100, 1.9300, 1.9050, 1.9200]),
    "fast": dict(setup=[49.2508, 48.5000], hold=[0.3200, 0.1085],
                 arrivals=[0.6000, 0.6050, 0.6100, 0.6020, 0.6010]),
}
BUFFERS = [(0, 3), (1, 5), (2, 6), (3, 7), (4, 8), (10, 4)]


def path(start, end, arrival, slack, kind="max"):
    return f"""Startpoint: {start}
            (rising edge-triggered flip-flop clocked by clk)
Endpoint: {end}
Path Group: clk
Path Type: {kind}

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
   0.5800    0.5800   clock network delay (propagated)
{arrival:17.4f}   data arrival time

-------------------------------------------------------------
{-arrival:17.4f}   data arrival time
-------------------------------------------------------------
{slack:17.4f}   slack ({'MET' if slack >= 0 else 'VIOLATED'})

"""


def main():
    out = []
    for corner, values in CORNERS.items():
        out.append(f"== {corner} setup\n")
        out.append(path("rst_sync_n$_DFF_PN0_", "slot[1]$_DFF_PN0_", 2.89, values["setup"][0]))
        out.append(path("slot[0]$_DFF_PN1_", "periods[1]$_DFF_PN0_", 3.90, values["setup"][1]))
        out.append(f"== {corner} hold\n")
        out.append(path("rst_sync_n$_DFF_PN0_", "slot[1]$_DFF_PN0_", 2.61, values["hold"][0], "min"))
        out.append(path("rst_meta_n$_DFF_PN0_", "rst_sync_n$_DFF_PN0_", 1.17, values["hold"][1], "min"))
        for k, arrival in enumerate(values["arrivals"]):
            out.append(f"== {corner} arrival ph[{k}] rise\n")
            out.append(path(f"g_phase[{k}].u_flop/q$_DFF_PN0_",
                            f"ph[{k}] (output port clocked by clk)", arrival, 49.9 - arrival))
        out.append(f"== {corner} checks\n\n")
    out.append("== netlist\n")
    for k, buffer in BUFFERS:
        out.append(f"ph[{k}] output{buffer}:sky130_fd_sc_hd__buf_4:1 "
                   f"g_phase\\[{k}\\].u_flop/q$_DFF_PN0_:sky130_fd_sc_hd__dfrtp_1:1\n")
    here = os.path.dirname(os.path.abspath(__file__))
    with open(os.path.join(here, "timing_slow_worse.rpt"), "w") as handle:
        handle.write("".join(out))


if __name__ == "__main__":
    main()
