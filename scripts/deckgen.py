"""A bench deck made runnable by a command bench, with the corner's header and netlists."""

import os
import re


class DeckError(Exception):
    """The deck can't be turned into a runnable one."""


def _param_pairs(line):
    body = re.sub(r"(?i)^\s*\.param\s+", "", line)
    pairs = re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", body)
    if not pairs:
        raise DeckError(f"a .param line without name=value: {line.strip()!r}")
    return pairs


def make_deck(bench_path, header_path, netlist_paths, params, after_op=None):
    """The deck's text as signoff would run it: the title, the header and the netlists included,
    the deck's own cells dropped, its .param lines merged into one with params, and after_op's
    lines after its one op line."""
    for path in [bench_path, header_path, *netlist_paths]:
        if not os.path.isfile(path):
            raise DeckError(f"missing file: {path}")
    with open(bench_path) as handle:
        lines = handle.read().split("\n")
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise DeckError(f"{bench_path}: the first line must be the deck's title")
    folder = os.path.dirname(os.path.abspath(bench_path))

    defaults = {}
    body = []
    for line in lines[1:]:
        stripped = line.strip()
        if re.match(r"(?i)\.param\s", stripped):
            defaults.update((name.lower(), value) for name, value in _param_pairs(stripped))
            continue
        include = re.match(r"(?i)\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", stripped)
        if include:
            target = include.group(1)
            if re.search(r"(^|/)cells/", target):
                continue
            if not os.path.isabs(target):
                target = os.path.normpath(os.path.join(folder, target))
            if not os.path.isfile(target):
                raise DeckError(f"{bench_path}: included file {target} is missing")
            body.append(f'.include "{target}"')
            continue
        body.append(line)

    unknown = [name for name in params if name.lower() not in defaults]
    if unknown:
        raise DeckError(f"{bench_path} defines no .param {', '.join(unknown)}")
    values = dict(defaults)
    values.update((name.lower(), str(value)) for name, value in params.items())
    # The header sets vdd, and a parameter defined twice confuses ngspice.
    values.pop("vdd", None)

    if after_op is not None:
        ops = [k for k, line in enumerate(body) if line.strip().lower() == "op"]
        if len(ops) != 1:
            raise DeckError(f"{bench_path} has {len(ops)} 'op' lines; after_op needs exactly one")
        body[ops[0] + 1:ops[0] + 1] = list(after_op)

    head = [lines[0], f'.include "{os.path.abspath(header_path)}"']
    head += [f'.include "{os.path.abspath(path)}"' for path in netlist_paths]
    if values:
        head.append(".param " + " ".join(f"{name}={value}" for name, value in values.items()))
    return "\n".join(head + body)
