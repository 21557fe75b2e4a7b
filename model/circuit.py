"""Nodal small-signal equations, (G + sC) v = j, over the nets that carry signal.

Every other net is an AC ground. A net can also be tied to another plus the input u (a loop broken by a
series source) or be driven by u itself; j holds the currents that sources inject into the nets.
"""

import control
import numpy as np


class CircuitError(Exception):
    """A net is unknown, or the equations are singular."""


class Circuit:
    def __init__(self, nodes):
        self.nodes = list(nodes)
        self.index = {name: k for k, name in enumerate(self.nodes)}
        n = len(self.nodes)
        self.g = np.zeros((n, n))
        self.c = np.zeros((n, n))

    def entry(self, row, col, g=0.0, c=0.0):
        """g + sc from the voltage of net col into the current that leaves net row."""
        k, j = self.index.get(row), self.index.get(col)
        if k is not None and j is not None:
            self.g[k, j] += g
            self.c[k, j] += c

    def conductance(self, a, b, g):
        """g between nets a and b."""
        for row, col, sign in ((a, a, 1), (a, b, -1), (b, a, -1), (b, b, 1)):
            self.entry(row, col, g=sign * g)

    def capacitor(self, a, b, c):
        """c between nets a and b."""
        for row, col, sign in ((a, a, 1), (a, b, -1), (b, a, -1), (b, b, 1)):
            self.entry(row, col, c=sign * c)

    def transconductance(self, out_plus, out_minus, in_plus, in_minus, gm):
        """A current gm (v(in_plus) - v(in_minus)) that leaves out_plus and enters out_minus."""
        for row, sign_row in ((out_plus, 1), (out_minus, -1)):
            for col, sign_col in ((in_plus, 1), (in_minus, -1)):
                self.entry(row, col, g=sign_row * sign_col * gm)

    def reduce(self, ties):
        """The equations over the unknowns, (G + sC) x = P'j - (bg + s bc) u, as (G, C, bg, bc, P, q).

        ties {net: (other, a)} means v(net) = v(other) + a u, and the two nets' currents add (a series
        source between them); other None means v(net) = a u (a source to ground). The nets' voltages are
        P x + q u.
        """
        unknowns = [name for name in self.nodes if name not in ties]
        col = {name: k for k, name in enumerate(unknowns)}
        p = np.zeros((len(self.nodes), len(unknowns)))
        q = np.zeros(len(self.nodes))
        for name, k in self.index.items():
            if name in ties:
                other, a = ties[name]
                if other is not None and other not in col:
                    raise CircuitError(f"{name} is tied to {other}, which is not an unknown")
                if other is not None:
                    p[k, col[other]] = 1.0
                q[k] = a
            else:
                p[k, col[name]] = 1.0
        return p.T @ self.g @ p, p.T @ self.c @ p, p.T @ self.g @ q, p.T @ self.c @ q, p, q

    def injection(self, into, out_of):
        """A unit current into net into and out of net out_of (either may be an AC ground)."""
        j = np.zeros(len(self.nodes))
        if into in self.index:
            j[self.index[into]] += 1.0
        if out_of in self.index:
            j[self.index[out_of]] -= 1.0
        return j

    def solve(self, frequencies, ties, watch, current=None):
        """Voltages of the nets in watch at each frequency: for u = 1, or for u = 0 and the injected
        currents current."""
        g, c, bg, bc, p, q = self.reduce(ties)
        rows = [self.index[w] for w in watch if w in self.index]
        if len(rows) != len(watch):
            raise CircuitError(f"{watch} are not all nets of the equations")
        u = 0.0 if current is not None else 1.0
        out = np.zeros((len(frequencies), len(watch)), dtype=complex)
        for i, f in enumerate(frequencies):
            s = 2j * np.pi * f
            rhs = p.T @ current if current is not None else -(bg + s * bc)
            try:
                x = np.linalg.solve(g + s * c, rhs)
            except np.linalg.LinAlgError:
                raise CircuitError(f"the equations are singular at {f:g} Hz") from None
            out[i] = (p @ x + u * q)[rows]
        return out

    def state_space(self, ties, watch):
        """control.StateSpace from u to v(watch): C x' = -G x - bg u - bc u', with x shifted by
        C^-1 bc u so that the step in u needs no impulse."""
        g, c, bg, bc, p, q = self.reduce(ties)
        try:
            ci = np.linalg.inv(c)
        except np.linalg.LinAlgError:
            raise CircuitError("a net of the equations has no capacitance") from None
        shift = ci @ bc
        a = -ci @ g
        b = ci @ (g @ shift - bg)
        k = self.index[watch]
        return control.ss(a, b.reshape(-1, 1), p[k].reshape(1, -1), [[q[k] - p[k] @ shift]])
