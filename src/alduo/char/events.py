"""Input events of a cell: which rail pair moves, the side state, and the outputs that switch."""

from dataclasses import dataclass
from functools import lru_cache
from itertools import product


@dataclass(frozen=True)
class Group:
    true: str
    complement: str = None      # the _N rail of a dual-rail pair

    @property
    def rails(self):
        return (self.true,) if self.complement is None else (self.true, self.complement)


@dataclass(frozen=True)
class Event:
    group: Group
    state: tuple                # (group true name, value) of every other group
    direction: str              # 'rise' or 'fall' of the true rail
    outputs: tuple              # (output, 'rise' or 'fall') of every output that switches

    def before(self):
        return dict(self.state, **{self.group.true: 0 if self.direction == "rise" else 1})

    def after(self):
        return dict(self.state, **{self.group.true: 1 if self.direction == "rise" else 0})


def groups(inputs):
    names = set(inputs)
    out = []
    for name in inputs:
        if name.endswith("_N") and name[:-2] in names:
            continue
        out.append(Group(name, name + "_N" if name + "_N" in names else None))
    return out


def evaluate(expression, values):
    """A Liberty-style function (! & | ^) at 0/1 values of the true rails."""
    if not expression.strip():
        raise ValueError("empty function")
    allowed = set("ABCDEFGHIJKLMNOPQRSTUVWXYZ_0123456789 ()!&|^")
    if set(expression) - allowed:
        raise ValueError(f"function '{expression}' holds characters other than names and ! & | ^")
    return eval(expression.replace("!", "~"), {"__builtins__": {}}, dict(values)) & 1


def rail_values(groups_, values):
    """Every input rail's level for the true-rail values given."""
    out = {}
    for group in groups_:
        out[group.true] = values[group.true]
        if group.complement:
            out[group.complement] = 1 - values[group.true]
    return out


def events(inputs, function):
    """Every single-pair transition of the truth table, in a fixed order."""
    return list(_events(tuple(inputs), tuple(sorted(function.items()))))


@lru_cache(maxsize=None)
def _events(inputs, function_items):
    function = dict(function_items)
    listed = groups(inputs)
    found = []
    for group in listed:
        others = [g for g in listed if g is not group]
        for bits in product((0, 1), repeat=len(others)):
            state = tuple((g.true, b) for g, b in zip(others, bits))
            for direction in ("rise", "fall"):
                event = Event(group, state, direction, ())
                before, after = event.before(), event.after()
                switching = []
                for output, expression in function.items():
                    a, b = evaluate(expression, before), evaluate(expression, after)
                    if a != b:
                        switching.append((output, "rise" if b else "fall"))
                found.append(Event(group, state, direction, tuple(switching)))
    return found


def states(inputs):
    """Every legal input state, as true-rail values."""
    listed = groups(inputs)
    return [dict(zip((g.true for g in listed), bits)) for bits in product((0, 1), repeat=len(listed))]
