# Loop gain of the unity-gain follower from a small-signal model
import math

import numpy as np

FREQUENCIES = np.logspace(1, math.log10(3e9), 601)


class Model:
    """Nodal admittances of a linear circuit, with ground as None."""

    def __init__(self, nodes):
        self.index = {node: number for number, node in enumerate(nodes)}
        size = len(nodes)
        self.conductance = np.zeros((size, size))
        self.capacitance = np.zeros((size, size))

    def _add(self, matrix, row, column, value):
        if row in self.index and column in self.index:
            matrix[self.index[row], self.index[column]] += value

    def admittance(self, a, b, conductance=0.0, capacitance=0.0):
        for matrix, value in ((self.conductance, conductance), (self.capacitance, capacitance)):
            self._add(matrix, a, a, value)
            self._add(matrix, b, b, value)
            self._add(matrix, a, b, -value)
            self._add(matrix, b, a, -value)

    def transconductance(self, out_plus, out_minus, in_plus, in_minus, value):
        """A current value * (v(in_plus) - v(in_minus)) from out_plus through the source to out_minus."""
        for out, sign in ((out_plus, 1.0), (out_minus, -1.0)):
            self._add(self.conductance, out, in_plus, sign * value)
            self._add(self.conductance, out, in_minus, -sign * value)

    def mos(self, drain, gate, source, bulk, gm, gds, gmb, cgs):
        self.transconductance(drain, source, gate, source, gm)
        self.transconductance(drain, source, bulk, source, gmb)
        self.admittance(drain, source, conductance=gds)
        self.admittance(gate, source, capacitance=cgs)

    def response(self, driven, frequencies=FREQUENCIES):
        """Node voltages for 1 V on the node driven, one row a frequency."""
        keep = [number for node, number in self.index.items() if node != driven]
        column = self.index[driven]
        rows = []
        for frequency in frequencies:
            matrix = self.conductance + 2j * math.pi * frequency * self.capacitance
            solution = np.linalg.solve(matrix[np.ix_(keep, keep)], -matrix[np.ix_(keep, [column])][:, 0])
            voltages = np.zeros(len(self.index), dtype=complex)
            voltages[keep] = solution
            voltages[column] = 1.0
            rows.append(voltages)
        return np.array(rows)
