"""Rule files: the matched groups of a built cell, named by net, for finmatch.rules."""

import json
from dataclasses import asdict, dataclass, field


class RuleError(ValueError):
    """A rule file or a layout that the rules cannot judge."""


# Terminals that can tell the members of a group apart
SPLITS = ("g", "sd", "end", "top", "bottom")

GROUP_KEYS = {"name", "split", "members", "rails", "follow", "only", "ratio", "box"}
FILE_KEYS = {"cell", "kit", "groups", "guarded"}


@dataclass
class Group:
    """One matched group of a cell.

    Each member is the set of devices with their `split` terminal on one net
    of `members`. With `follow`, a member also takes every device in series
    with it through a net that carries no label (the mirror row below a
    cascode, the segments of a resistor chain). `only` keeps the devices
    whose terminal is on the given net, such as the gate net of one row.
    The members' areas stand in `ratio`, equal when it is empty. The group's
    dummies and ring must be on one of `rails`. In a block, where one net
    reaches several groups, `box` (x0, y0, x1, y1 in nm) keeps the devices
    that lie within the group's own cell.
    """

    name: str
    split: str
    members: list
    rails: list
    follow: bool = False
    only: dict = field(default_factory=dict)
    ratio: list = field(default_factory=list)
    box: list = field(default_factory=list)


def write(path, cell, kit, groups, guarded=()):
    """A rule file: matched groups of two or more members, and devices that need only a ring."""
    data = {"cell": cell, "kit": kit, "groups": [asdict(group) for group in groups],
            "guarded": [asdict(group) for group in guarded]}
    with open(path, "w") as handle:
        json.dump(data, handle, indent=1)
        handle.write("\n")


def _names(value, what):
    if not isinstance(value, list) or not value or not all(isinstance(v, str) and v for v in value):
        raise RuleError(f"{what} must be a list of net names")
    if len(set(value)) != len(value):
        raise RuleError(f"{what} names a net twice")
    return value


def _group(entry, index):
    if not isinstance(entry, dict):
        raise RuleError(f"group {index} is not a table")
    unknown = set(entry) - GROUP_KEYS
    missing = {"name", "split", "members", "rails"} - set(entry)
    if unknown or missing:
        raise RuleError(f"group {index}: unknown keys {sorted(unknown)}, missing keys {sorted(missing)}")
    name = entry["name"]
    if not isinstance(name, str) or not name:
        raise RuleError(f"group {index}: name must be a word")
    if entry["split"] not in SPLITS:
        raise RuleError(f"group {name}: split '{entry['split']}' is not one of {', '.join(SPLITS)}")
    follow = entry.get("follow", False)
    only = entry.get("only", {})
    if not isinstance(follow, bool):
        raise RuleError(f"group {name}: follow must be true or false")
    if not isinstance(only, dict) or any(k not in SPLITS or not isinstance(v, str) for k, v in only.items()):
        raise RuleError(f"group {name}: only must map a terminal to a net")
    members = _names(entry["members"], f"group {name}: members")
    ratio = entry.get("ratio", [])
    if ratio and (not isinstance(ratio, list) or len(ratio) != len(members)
                  or not all(isinstance(r, int) and not isinstance(r, bool) and r > 0 for r in ratio)):
        raise RuleError(f"group {name}: ratio must give a whole number above zero for each member")
    box = entry.get("box", [])
    if box and (not isinstance(box, list) or len(box) != 4
                or not all(isinstance(v, int) and not isinstance(v, bool) for v in box)
                or box[0] >= box[2] or box[1] >= box[3]):
        raise RuleError(f"group {name}: box must be four whole nanometres x0, y0, x1, y1 around an area")
    return Group(name, entry["split"], members, _names(entry["rails"], f"group {name}: rails"), follow, only, ratio,
                 box)


def read(path):
    """The cell, kit and groups of a rule file; anything garbled raises RuleError."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RuleError(f"cannot read rule file {path}: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise RuleError(f"rule file {path} is not JSON: {error}") from None
    if not isinstance(data, dict) or set(data) != FILE_KEYS:
        raise RuleError(f"rule file {path} must hold exactly the keys {', '.join(sorted(FILE_KEYS))}")
    if not isinstance(data["groups"], list) or not isinstance(data["guarded"], list):
        raise RuleError(f"rule file {path}: groups and guarded must be lists")
    groups = [_group(entry, index) for index, entry in enumerate(data["groups"])]
    guarded = [_group(entry, index) for index, entry in enumerate(data["guarded"])]
    if not groups and not guarded:
        raise RuleError(f"rule file {path} names no group")
    for group in groups:
        if len(group.members) < 2:
            raise RuleError(f"group {group.name} has one member, and a matched group needs two or more")
    for group in guarded:
        if group.ratio:
            raise RuleError(f"group {group.name} needs only a ring, so it takes no ratio")
    names = [group.name for group in groups + guarded]
    if len(set(names)) != len(names):
        raise RuleError(f"rule file {path} names a group twice")
    return data["cell"], data["kit"], groups, guarded
