import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .interpolate import UniformAxis, multilinear


@dataclass
class CurrentGroup:
    axes: list
    values: np.ndarray
    members: list


@dataclass
class ArcModel:
    cell: str
    arc: str
    pin: str
    side: dict
    sense: str
    corner: str
    vdd: float
    temp: float
    nodes: list
    span: tuple
    groups: list
    capacitance: np.ndarray
    info: dict = field(default_factory=dict)

    @property
    def states(self):
        return self.nodes[1:]

    @property
    def output(self):
        return self.nodes[1]

    def axis(self, node, count):
        cache = self.__dict__.setdefault("_axes", {})
        if (node, count) not in cache:
            low, high = self.span
            cache[(node, count)] = UniformAxis(low * self.vdd, high * self.vdd, count, name=node)
        return cache[(node, count)]

    def currents(self, points):
        # injected current into each state node, and its slope against every node voltage
        points = np.atleast_2d(points)
        count = points.shape[0]
        states = len(self.nodes) - 1
        current = np.zeros((count, states))
        slope = np.zeros((count, states, len(self.nodes)))
        for group in self.groups:
            columns = [self.nodes.index(a) for a in group.axes]
            axes = [self.axis(a, group.values.shape[i]) for i, a in enumerate(group.axes)]
            value, gradient = multilinear(axes, group.values, points[:, columns], gradient=True)
            for m, member in enumerate(group.members):
                k = self.nodes.index(member) - 1
                current[:, k] = value[:, m]
                slope[:, k, columns] = gradient[:, :, m]
        return current, slope

    def capacitances(self, points):
        points = np.atleast_2d(points)
        count = self.capacitance.shape[0]
        axes = [self.axis(n, count) for n in self.nodes]
        return multilinear(axes, self.capacitance, points)

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        meta = dict(cell=self.cell, arc=self.arc, pin=self.pin, side=self.side, sense=self.sense,
                    corner=self.corner, vdd=self.vdd, temp=self.temp, nodes=self.nodes,
                    span=list(self.span), info=self.info,
                    groups=[dict(axes=g.axes, members=g.members) for g in self.groups])
        arrays = {f"group_{i}": g.values for i, g in enumerate(self.groups)}
        np.savez_compressed(path, meta=np.array(json.dumps(meta)), capacitance=self.capacitance, **arrays)

    @classmethod
    def load(cls, path):
        with np.load(path) as data:
            meta = json.loads(str(data["meta"]))
            groups = [CurrentGroup(g["axes"], data[f"group_{i}"], g["members"])
                      for i, g in enumerate(meta["groups"])]
            capacitance = data["capacitance"]
        return cls(meta["cell"], meta["arc"], meta["pin"], meta["side"], meta["sense"], meta["corner"],
                   meta["vdd"], meta["temp"], meta["nodes"], tuple(meta["span"]), groups, capacitance,
                   meta.get("info", {}))

