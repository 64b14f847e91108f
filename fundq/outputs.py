"""Analog-side outputs of the logic, each from a flop

Synthesises the logic with Yosys (read_slang, prep, flattened) and reads the
netlist's JSON. Every bit of every port that drives the analog side must be the Q
of a flip-flop cell, because a decode of a changing state can glitch an enable
that the strobe's own clock samples. A constant bit counts as a flop's (it cannot
glitch) and is listed. It prints analog_outputs (bits checked) and
analog_outputs_not_from_flops, and exits 1 when that count is above zero or when
Yosys fails, a port is missing or the netlist cannot be read.
"""

import argparse
import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
PACKAGE = RTL / "fundq_pkg.sv"
TOP = "fundq_logic"
TIMEOUT_S = 600

# every port of fundq_logic that reaches a transistor block
ANALOG_PORTS = ("tx_byte_o", "dqs_byte_o", "tap_o", "code_pu_o", "code_pd_o", "dq_drive_en_o", "dq_odt_en_o",
                "zq_phase_o", "zq_code_o", "zq_swap_o", "vref_code_o", "cal_o", "trim_o", "zq_trim_o",
                "delay_code_o", "dca_code_o", "div_en_o", "dqs_rx_en_o", "dqs_gate_o")


class OutputCheckError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def is_flop(cell_type):
    """A flip-flop cell of Yosys's internal library, with or without reset, set, enable or
    synchronous reset; latches and gates are not."""
    name = cell_type.lstrip("$").lstrip("_").lower()
    return name.split("_")[0] in {"dff", "dffe", "adff", "adffe", "sdff", "sdffe", "sdffce", "dffsr",
                                  "dffsre", "aldff", "aldffe"}


def drivers(module):
    """{net bit: (cell name, cell type, port)} of every cell output in a JSON module."""
    found = {}
    for name, cell in module.get("cells", {}).items():
        directions = cell.get("port_directions")
        if directions is None:
            raise OutputCheckError(f"cell {name} has no port directions in the netlist")
        for port, bits in cell.get("connections", {}).items():
            if directions.get(port) != "output":
                continue
            for bit in bits:
                if isinstance(bit, int):
                    found[bit] = (name, cell["type"], port)
    return found


def check_netlist(netlist, top, ports):
    """(bits checked, [(port[bit], what drives it)] that are not a flop's Q, constants)."""
    modules = netlist.get("modules", {})
    if top not in modules:
        raise OutputCheckError(f"no module {top} in the netlist")
    module = modules[top]
    by_bit = drivers(module)
    inputs = {bit for port in module.get("ports", {}).values() if port.get("direction") == "input"
              for bit in port.get("bits", []) if isinstance(bit, int)}
    checked, bad, constants = 0, [], []
    for port in ports:
        if port not in module.get("ports", {}):
            raise OutputCheckError(f"{top} has no port {port}")
        entry = module["ports"][port]
        if entry.get("direction") != "output":
            raise OutputCheckError(f"{top}.{port} is not an output")
        for index, bit in enumerate(entry["bits"]):
            checked += 1
            label = f"{port}[{index}]"
            if not isinstance(bit, int):
                constants.append(label)
                continue
            if bit in by_bit:
                name, cell_type, pin = by_bit[bit]
                if not (is_flop(cell_type) and pin == "Q"):
                    bad.append((label, f"{cell_type} {name} pin {pin}"))
            elif bit in inputs:
                bad.append((label, "an input port"))
            else:
                bad.append((label, "nothing"))
    return checked, bad, constants


def synthesise(files, top, folder):
    """The flattened netlist of top as Yosys's JSON."""
    if not shutil.which("yosys"):
        raise OutputCheckError("yosys is not on PATH")
    missing = [str(path) for path in files if not Path(path).is_file()]
    if missing:
        raise OutputCheckError(f"missing sources: {', '.join(missing)}")
    netlist = Path(folder) / "netlist.json"
    script = (f"read_slang {' '.join(str(path) for path in files)} --top {top}; "
              f"prep -top {top} -flatten; opt_clean; write_json {netlist}")
    env = {**os.environ, "TMPDIR": "/tmp"}
    log(f"outputs: synthesising {top} from {len(files)} files")
    try:
        done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                              timeout=TIMEOUT_S, env=env)
    except subprocess.TimeoutExpired:
        raise OutputCheckError(f"yosys did not finish within {TIMEOUT_S} s") from None
    (Path(folder) / "yosys.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not netlist.is_file():
        raise OutputCheckError(f"yosys failed (status {done.returncode}): {done.stderr[-1500:]}")
    try:
        return json.loads(netlist.read_text())
    except json.JSONDecodeError as error:
        raise OutputCheckError(f"the netlist is not JSON: {error}") from None


def rtl_files():
    return [PACKAGE] + sorted(path for path in RTL.glob("*.sv") if path != PACKAGE)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl", nargs="+", help="sources in place of rtl/ (package first)")
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--ports", nargs="+", default=list(ANALOG_PORTS))
    args = parser.parse_args(argv)
    files = [Path(name).resolve() for name in args.rtl] if args.rtl else rtl_files()
    try:
        with tempfile.TemporaryDirectory() as folder:
            netlist = synthesise(files, args.top, folder)
            checked, bad, constants = check_netlist(netlist, args.top, args.ports)
    except OutputCheckError as error:
        log(f"outputs: FAILED: {error}")
        return 1
    for label in constants:
        log(f"outputs: {label} is a constant")
    for label, what in bad:
        log(f"outputs: {label} is driven by {what}, not a flop's Q")
    print(f"analog_outputs = {checked}")
    print(f"analog_outputs_not_from_flops = {len(bad)}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
