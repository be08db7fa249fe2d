# ============================================================================
# bench_stability.py  loop gain of the replica bias
# ============================================================================
"""Usage: python3 -m mfe.bench_stability

Run by signoff as a command bench, from the project root, with
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.
"""
import os
import re
import sys
from pathlib import Path

from mfe import bench_model, loopgain
from mfe.bench_model import BenchError
from mfe.records import RecordError

# Every path of the Vgs-over-R loop passes the gate of Xmfb. A voltage
# injected there alone reads the loop gain wrong above a few GHz, where
# the gate's capacitance meets the series resistor of the compensation, so
# a current injection at the same break is combined with it.
BIAS_CELL = "mfe_bias"
BREAK_DEVICE = "xmfb"
BIAS_PATH = "xdut.xvcm.xbias"
INJECTED_NODE = "loop_inject"
SWEEP = "ac dec 40 1k 100g"


def break_loop(text, cell=BIAS_CELL, device=BREAK_DEVICE, node=INJECTED_NODE):
    """Netlist with the device's gate moved to a new node.

    A 0 V source carrying AC 1 V drives the new node from the old gate net,
    and a current source of 0 A, AC 0 feeds the new node, so the operating
    point stays closed. Returns the text and the old net.
    """
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\s*\.subckt\s+{re.escape(cell)}\s", line + " ", re.I)]
    if len(starts) != 1:
        raise BenchError(f"{len(starts)} definitions of {cell} in the netlist, not one")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines))
                if re.match(r"\s*\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise BenchError(f"{cell} has no .ends")

    body = range(start + 1, end)
    if any(node.lower() in (word.lower() for word in lines[index].split()) for index in body):
        raise BenchError(f"{cell} already has a net {node}")
    found = [index for index in body
             if lines[index].split() and lines[index].split()[0].lower() == device.lower()]
    if len(found) != 1:
        raise BenchError(f"{len(found)} devices {device} in {cell}, not one")
    (index,) = found
    words = lines[index].split()
    if len(words) < 6:
        raise BenchError(f"{device} in {cell} does not list drain, gate, source, bulk and model")
    gate = words[2]
    words[2] = node
    lines[index] = " ".join(words)
    lines[index + 1:index + 1] = [f"vloop_inject {node} {gate} dc 0 ac 1",
                                  f"iloop_inject 0 {node} dc 0 ac 0"]
    return "\n".join(lines) + "\n", gate


def control(gate):
    """Voltage injection, then current injection, one AC sweep each."""
    driven = f"v({BIAS_PATH}.{INJECTED_NODE})"
    returned = f"v({BIAS_PATH}.{gate})"
    through = f"i(v.{BIAS_PATH}.vloop_inject)"
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "op",
             f"print v(xdut.nbias) {returned}",
             SWEEP, f"wrdata voltage.txt {driven} {returned}",
             f"alter @v.{BIAS_PATH}.vloop_inject[acmag] = 0",
             f"alter @i.{BIAS_PATH}.iloop_inject[acmag] = 1",
             SWEEP, f"wrdata current.txt {driven} {returned} {through}", ".endc"]
    return "\n".join(lines), (driven, returned, through)


def bench(folder):
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if not netlist.is_file():
        raise BenchError(f"{netlist}: no netlist")
    text, gate = break_loop(netlist.read_text())
    folder.mkdir(parents=True, exist_ok=True)
    broken = folder / "cells_loop.spice"
    broken.write_text(text)

    lines, probes = control(gate)
    deck = bench_model.compose("benches/stability.sp", "stability: replica bias loop gain",
                               lines, netlist=str(broken.resolve()))
    bench_model.run(folder / "loop", deck)

    frequency, gain = loopgain.loop_gain(folder / "loop" / "voltage.txt",
                                         folder / "loop" / "current.txt", *probes)
    figures = loopgain.margins(frequency, gain)
    return {"bias_loop_gain_db": figures["dc_gain_db"],
            "bias_unity_mhz": figures["unity_hz"] / 1e6,
            "bias_phase_margin_deg": figures["phase_margin_deg"]}


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        figures = bench(Path(os.environ["SIGNOFF_DIR"]))
    except (BenchError, RecordError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return bench_model.report(figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
