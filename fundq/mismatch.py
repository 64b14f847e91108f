"""Threshold mismatch draw for named instances"""

import re
import zlib

import numpy as np

SIGMA_V = 0.010
SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*?)^\.ends\b[^\n]*", re.M | re.S | re.I)


class MismatchError(ValueError):
    pass


def logical_lines(body):
    """Lines of a netlist with '+' continuations joined on."""
    lines = []
    for line in body.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckts(cells_text):
    """Subcircuit name (lower case) to (header line, body lines)."""
    found = {}
    for match in SUBCKT.finditer(cells_text):
        lines = logical_lines(match.group(0))
        found[match.group(1).lower()] = (lines[0], lines[1:-1])
    if not found:
        raise MismatchError("no .subckt in the cells text")
    return found


def offset(seed, path, sigma_v=SIGMA_V):
    """Threshold offset of one device, fixed by the seed and the device's path alone."""
    key = [int(seed) & 0xFFFFFFFF, zlib.crc32(path.lower().encode())]
    return float(np.random.default_rng(key).normal(0.0, sigma_v))


def split_comment(line):
    head, mark, comment = line.partition("$")
    return head.rstrip(), (" $" + comment) if mark else ""


def copy_subckt(table, cell, path, seed, sigma_v, out, name):
    """Append to `out` a copy of `cell` named `name` whose devices carry their draws."""
    if cell.lower() not in table:
        raise MismatchError(f"no subcircuit {cell!r} to draw for {path}")
    header, body = table[cell.lower()]
    words = header.split()
    lines = [" ".join([words[0], name] + words[2:])]
    for line in body:
        stripped = line.strip()
        first = stripped[:1].lower()
        if first == "n":
            head, comment = split_comment(stripped)
            if re.search(r"\bdelvtrand\s*=", head, re.I):
                raise MismatchError(f"{path}: device already carries delvtrand: {stripped}")
            device = head.split()[0]
            value = offset(seed, f"{path}.{device}", sigma_v)
            lines.append(f"{head} delvtrand={value:.6e}{comment}")
        elif first == "x":
            head, comment = split_comment(stripped)
            tokens = head.split()
            positional = [k for k, token in enumerate(tokens) if "=" not in token]
            child_at = positional[-1]
            child = tokens[child_at]
            if child.lower() in table:
                child_name = f"{child}_{name}_{tokens[0]}".lower()
                copy_subckt(table, child, f"{path}.{tokens[0]}", seed, sigma_v, out, child_name)
                tokens[child_at] = child_name
            lines.append(" ".join(tokens) + comment)
        else:
            lines.append(line)
    lines.append(".ends")
    out.append("\n".join(lines))


def draw(cells_text, instances, seed, sigma_v=SIGMA_V):
    """Copies of cells for named instances, each device with its own delvtrand.

    `instances` is a list of (instance, cell) pairs. Each copy is named
    cell_instance, and subcircuits placed inside it are copied under longer
    names the same way. A device's draw depends only on the seed and its path
    (instance, inner instances, device name), so every deck that draws the same
    instance with the same seed gets the same offsets. Returns the subcircuit
    text and a dict from instance to the copy's name.
    """
    if sigma_v < 0:
        raise MismatchError("sigma must not be negative")
    table = subckts(cells_text)
    out, names, seen = [], {}, set()
    for instance, cell in instances:
        if instance.lower() in seen:
            raise MismatchError(f"instance {instance} drawn twice")
        seen.add(instance.lower())
        name = f"{cell}_{instance}".lower()
        copy_subckt(table, cell, instance.lower(), seed, sigma_v, out, name)
        names[instance] = name
    header = f"* mismatch draw, seed {seed}, sigma {sigma_v * 1e3:g} mV, written by fundq/mismatch.py"
    return header + "\n" + "\n".join(out) + "\n", names
