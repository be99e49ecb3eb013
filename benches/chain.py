import os
import re
import sys
from pathlib import Path

from benches.map import LogError, ToolError, run_tool
from pare.liberty import kit_liberty

TEMPLATE = Path(__file__).resolve().parent.parent / "sta" / "chain" / "chain.tcl"
CONDITIONS = ((0.05, 10.0), (0.2, 50.0))    # input slew in ns, output load in fF

# (cell, input, output, side inputs held) of each stage, in order from the input port
CHAINS = {
    "sky130A": [
        [("sky130_fd_sc_hd__inv_1", "A", "Y", {}), ("sky130_fd_sc_hd__nor2_2", "A", "Y", {"B": 0}),
         ("sky130_fd_sc_hd__o21ai_1", "A1", "Y", {"A2": 0, "B1": 1}), ("sky130_fd_sc_hd__clkbuf_4", "A", "X", {})],
        [("sky130_fd_sc_hd__clkbuf_4", "A", "X", {}), ("sky130_fd_sc_hd__o21ai_1", "B1", "Y", {"A1": 1, "A2": 0}),
         ("sky130_fd_sc_hd__nor2_2", "B", "Y", {"A": 0}), ("sky130_fd_sc_hd__inv_1", "A", "Y", {})],
    ],
    "ihp-sg13g2": [
        [("sg13g2_inv_1", "A", "Y", {}), ("sg13g2_nand2_1", "A", "Y", {"B": 1}),
         ("sg13g2_mux2_1", "A0", "X", {"A1": 0, "S": 0}), ("sg13g2_buf_8", "A", "X", {})],
        [("sg13g2_buf_8", "A", "X", {}), ("sg13g2_mux2_1", "S", "X", {"A0": 0, "A1": 1}),
         ("sg13g2_nand2b_1", "B", "Y", {"A_N": 0}), ("sg13g2_inv_1", "A", "Y", {})],
    ],
}

CASE = re.compile(r"CASE (\S+) (\S+) (\S+) (rise|fall)")
STAGE = re.compile(r"\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+)/\S+ \((\S+)\)")
ARRIVAL = re.compile(r"\s*(-?\d+\.\d+)\s+data arrival time")
MESSAGE = re.compile(r"(Warning|Error)\b.*")


def verilog(chains):
    lines = ["module chains (" + ", ".join(f"in{k}, out{k}" for k in range(1, len(chains) + 1)) + ");"]
    for k, chain in enumerate(chains, 1):
        lines += [f"  input in{k};", f"  output out{k};"]
        nets = [f"in{k}"] + [f"c{k}_{s}" for s in range(1, len(chain))] + [f"out{k}"]
        lines += [f"  wire {net};" for net in nets[1:-1]]
        for s, (cell, pin, output, side) in enumerate(chain):
            ports = [f".{pin}({nets[s]})"] + [f".{name}(1'b{level})" for name, level in side.items()]
            lines.append(f"  {cell} u{k}_{s + 1} ({', '.join(ports + [f'.{output}({nets[s + 1]})'])});")
    return "\n".join(lines + ["endmodule"]) + "\n"


def report(output):
    """Arrival and stage delays of each case, and OpenSTA's warnings and errors."""
    cases, messages, current = {}, [], None
    for line in output.splitlines():
        if match := CASE.fullmatch(line):
            current = match.groups()
            cases[current] = {"stages": [], "arrival": None}
        elif MESSAGE.match(line):
            messages.append(line)
        elif current and (match := ARRIVAL.fullmatch(line)):
            cases[current]["arrival"] = float(match.group(1))
        elif current and (match := STAGE.fullmatch(line)):
            cases[current]["stages"].append((match.group(5), match.group(3), float(match.group(1))))
    missing = [" ".join(key) for key, case in cases.items() if case["arrival"] is None]
    if missing or not cases:
        raise LogError(f"OpenSTA gave no arrival for {', '.join(missing) or 'any case'}")
    return cases, messages


def time_chains(liberty, run, chains):
    run.mkdir(parents=True, exist_ok=True)
    (run / "chains.v").write_text(verilog(chains))
    ports = " ".join(f"in{k} out{k}" for k in range(1, len(chains) + 1))
    conditions = " ".join(f"{slew} {load}" for slew, load in CONDITIONS)
    (run / "chain.tcl").write_text(TEMPLATE.read_text().replace("{liberty}", "{" + str(liberty) + "}")
                                   .replace("{ports}", "{" + ports + "}")
                                   .replace("{conditions}", "{" + conditions + "}"))
    return report(run_tool(["sta", "-no_init", "-no_splash", "-exit", "-threads", "1", "chain.tcl"], run))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] not in CHAINS:
        raise SystemExit(f"usage: python -m benches.chain KIT LIBERTY, with KIT one of {', '.join(CHAINS)}")
    kit, liberty = argv[0], Path(argv[1]).resolve()
    if not liberty.is_file():
        raise SystemExit(f"chain: {liberty} does not exist")
    corner, _ = kit_liberty(kit)
    run = Path(os.environ.get("SIGNOFF_DIR", "build")) / "runs" / "chain" / kit
    try:
        own, own_messages = time_chains(liberty, run / "pare", CHAINS[kit])
        shipped, shipped_messages = time_chains(Path(corner.path), run / "kit", CHAINS[kit])
    except (LogError, ToolError) as error:
        raise SystemExit(f"chain: {error}") from None
    if set(own) != set(shipped):
        raise SystemExit("chain: the two libraries gave different cases")

    # PATHS AND STAGES
    print(f"# {liberty.name} against {Path(corner.path).name}, OpenSTA report_checks, ratio = PARE / kit")
    ratios = []
    for key in own:
        port, slew, load, edge = key
        ratio = own[key]["arrival"] / shipped[key]["arrival"]
        ratios.append((ratio, key))
        stages = ", ".join(f"{cell.split('__')[-1]} {'rise' if sense == '^' else 'fall'} {delay / theirs[2]:.3f}"
                           for (cell, sense, delay), theirs in zip(own[key]["stages"], shipped[key]["stages"])
                           if theirs[2] > 0)
        print(f"# chain {port} {edge} input, {slew} ns, {load} fF: PARE {own[key]['arrival']:.4f} ns, "
              f"kit {shipped[key]['arrival']:.4f} ns, ratio {ratio:.3f}; stages {stages}")
    for line in own_messages:
        print(f"# sta warning ({liberty.name}): {line}")

    # FIGURES
    print(f"paths = {len(ratios)}")
    print(f"ratio_min = {min(ratios)[0]:.6g}")
    print(f"ratio_max = {max(ratios)[0]:.6g}")
    print(f"sta_warnings = {len(own_messages)}")
    print(f"kit_sta_warnings = {len(shipped_messages)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
