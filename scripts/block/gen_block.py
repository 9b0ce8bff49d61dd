#!/usr/bin/env python3
"""Writes the routed-block test design: a mapped Verilog netlist that instantiates every macro of the
library LEF (fsg_*) at least once, for the flow to place and route as it is (SYNTH_NETLIST_FILES: no
synthesis, so no cell is removed or remapped).

Structure: input registers (kit flops sg13g2_dfrbpq_1, D from primary inputs din[i]) feed the
library cells, which stand in CHAINS chains: a cell's first input is the previous cell's output in
its chain (the first cell's is a register), its other inputs are register outputs taken round-robin.
Each chain's last output is captured by an output register that drives dout[k]. So every input pin
is driven, every cell output drives the next cell or a register, and every cell lies on a
register-to-register path that static timing analysis reports through our Liberty. There are as
many input registers as keep each one's fanout at or below --fanout.

usage: gen_block.py --lef LIB.lef --out BLOCK.v [--cells-out CELLS.txt] [--library-out LIBRARY.txt]
       [--top NAME] [--chains 6] [--fanout 3] [--exclude "CELL ..."]
CELLS.txt lists the library cells the netlist instantiates and LIBRARY.txt every library cell of the
LEF, one per line (the checks compare the routed netlist against them). --exclude is for diagnosis
only (to route the rest of the library when some cells cannot be); the block then does not prove
every cell, and its every-cell check fails."""
import argparse
import re
import sys

FLOP = "sg13g2_dfrbpq_1"  # D, CLK, RESET_B -> Q


def read_lef_macros(path):
    """{macro: ([inputs], [outputs])} of the signal pins, in LEF order. A LEF that is missing (BLK-0006)
    or does not end (no END LIBRARY: a write that stopped, BLK-0007) gives no list: a block of a part
    of the library would prove that part alone."""
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        sys.exit(f"BLK-0006: no LEF {path}: {e.strerror}")
    if not any(line.split() == ["END", "LIBRARY"] for line in lines):
        sys.exit(f"BLK-0007: {path} is cut short: no END LIBRARY")
    macros = {}
    name = pin = None
    direction = use = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "MACRO":
            name = words[1]
            macros[name] = ([], [])
        elif words[0] == "PIN" and name:
            pin, direction, use = words[1], None, "SIGNAL"
        elif words[0] == "DIRECTION" and pin:
            direction = words[1]
        elif words[0] == "USE" and pin:
            use = words[1]
        elif words[0] == "END" and len(words) > 1 and pin and words[1] == pin:
            if use == "SIGNAL":
                if direction == "INPUT":
                    macros[name][0].append(pin)
                elif direction == "OUTPUT":
                    macros[name][1].append(pin)
                else:
                    sys.exit(f"BLK-0001: {path}: {name} pin {pin}: direction {direction}")
            pin = None
        elif words[0] == "END" and len(words) > 1 and words[1] == name:
            name = None
    return macros


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--lef", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--cells-out")
    ap.add_argument("--library-out", help="every fsg_* macro of the LEF, one per line")
    ap.add_argument("--instances-out", help="each instance of a library cell and its cell, one per line")
    ap.add_argument("--exclude", default="", help="cells left out (a diagnosis run only: the block's"
                    " every-cell check then fails)")
    ap.add_argument("--top", default="fsg_block")
    ap.add_argument("--chains", type=int, default=6)
    ap.add_argument("--fanout", type=int, default=3,
                    help="most library-cell inputs one input register drives (the kit's Liberty allows 8, and"
                         " the flow cannot buffer a net that reaches a dont_touch instance)")
    a = ap.parse_args()

    macros = read_lef_macros(a.lef)
    library = sorted(m for m in macros if m.startswith("fsg_"))
    if not library:
        sys.exit(f"BLK-0002: no fsg_* macro in {a.lef}")
    excluded = sorted(set(a.exclude.split()))
    unknown = [c for c in excluded if c not in library]
    if unknown:
        sys.exit(f"BLK-0004: excluded cells not in {a.lef}: {' '.join(unknown)}")
    cells = [c for c in library if c not in excluded]
    if excluded:
        print(f"BLK-0005: warning: {len(excluded)} library cell(s) left out of the block: {' '.join(excluded)}")
    for c in cells:
        ins, outs = macros[c]
        if len(outs) != 1 or not ins:
            sys.exit(f"BLK-0003: {c}: expected inputs and one output, found {ins} -> {outs}")

    nchains = min(a.chains, len(cells))
    # Inputs fed by registers: every input but the chained first one, plus each chain's start.
    fed = sum(len(macros[c][0]) - 1 for c in cells) + nchains
    a.regs = -(-fed // a.fanout)
    chains = [cells[k::nchains] for k in range(nchains)]
    v = []
    v.append(f"// Generated by scripts/block/gen_block.py from {a.lef}: every library cell at least once.")
    v.append(f"module {a.top} (clk, rst_n, din, dout);")
    v.append("  input clk;")
    v.append("  input rst_n;")
    v.append(f"  input [{a.regs - 1}:0] din;")
    v.append(f"  output [{nchains - 1}:0] dout;")
    v.append(f"  wire [{a.regs - 1}:0] q;")
    body = []
    for i in range(a.regs):
        body.append(f"  {FLOP} in_reg_{i} (.D(din[{i}]), .CLK(clk), .RESET_B(rst_n), .Q(q[{i}]));")
    nxt = 0  # round-robin register index
    instances = []

    def reg():
        nonlocal nxt
        r = f"q[{nxt % a.regs}]"
        nxt += 1
        return r

    for k, chain in enumerate(chains):
        prev = reg()
        for j, c in enumerate(chain):
            ins, outs = macros[c]
            out = f"c{k}_{j}"
            v.append(f"  wire {out};")
            conns = [f".{ins[0]}({prev})"] + [f".{p}({reg()})" for p in ins[1:]] + [f".{outs[0]}({out})"]
            body.append(f"  {c} u_c{k}_{j} ({', '.join(conns)});")
            instances.append(f"u_c{k}_{j} {c}")
            prev = out
        body.append(f"  {FLOP} out_reg_{k} (.D({prev}), .CLK(clk), .RESET_B(rst_n), .Q(dout[{k}]));")
    v += body
    v.append("endmodule")
    with open(a.out, "w") as f:
        f.write("\n".join(v) + "\n")
    if a.library_out:
        with open(a.library_out, "w") as f:
            f.write("\n".join(library) + "\n")
    if a.instances_out:
        with open(a.instances_out, "w") as f:
            f.write("\n".join(instances) + "\n")
    if a.cells_out:
        with open(a.cells_out, "w") as f:
            f.write("\n".join(cells) + "\n")
    print(f"block: {len(cells)} library cells in {nchains} chains, {a.regs + nchains} registers -> {a.out}")


if __name__ == "__main__":
    main()
