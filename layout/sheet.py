import numpy as np


def snap_frame(frame, step):
    x0, y0, x1, y1 = frame
    if not (x1 > x0 and y1 > y0 and step > 0):
        raise ValueError(f"empty frame {frame} or step {step}")
    columns = int(round((x1 - x0) / step))
    rows = int(round((y1 - y0) / step))
    return columns, rows


class Sheet:
    """One resistive layer on a square grid, tied to ideal terminals through contacts.

    Every cell whose centre lies inside a conductor box is a node. A contact spreads its
    resistance over the cells under it, so its conductance does not depend on the grid.
    """

    def __init__(self, frame, step, sheet_ohms):
        if not sheet_ohms > 0:
            raise ValueError(f"sheet resistance must be positive, got {sheet_ohms}")
        self.columns, self.rows = snap_frame(frame, step)
        self.frame = frame
        self.step = step
        self.sheet = sheet_ohms
        self.x = frame[0] + (np.arange(self.columns) + 0.5) * step
        self.y = frame[1] + (np.arange(self.rows) + 0.5) * step
        self.metal = np.zeros((self.rows, self.columns), bool)
        self.pieces = []
        self.contacts = []

    def cells(self, box):
        x0, y0, x1, y1 = box
        if not (x1 > x0 and y1 > y0):
            raise ValueError(f"box {box} has no area")
        mask = np.zeros_like(self.metal)
        mask[np.ix_((self.y > y0) & (self.y < y1), (self.x > x0) & (self.x < x1))] = True
        return mask

    def conductor(self, box):
        mask = self.cells(box)
        if not mask.any():
            raise ValueError(f"conductor {box} covers no cell; use a finer step")
        self.pieces.append(mask)
        self.metal |= mask

    def contact(self, terminal, box, ohms):
        if ohms <= 0:
            raise ValueError(f"contact resistance must be positive, got {ohms}")
        mask = self.cells(box)
        if not mask.any():
            raise ValueError(f"contact {box} covers no cell; use a finer step")
        if not self.metal[mask].all():
            raise ValueError(f"contact {box} is not wholly on the conductor")
        self.contacts.append((terminal, mask, 1.0 / (ohms * mask.sum())))

    def solve(self, potentials, injection=None, tolerance=1e-10, limit=200000):
        """Potentials of the sheet for fixed terminal voltages and an injected current (A per cell)."""
        terminals = {terminal for terminal, _, _ in self.contacts}
        if set(potentials) != terminals:
            raise ValueError(f"terminals {sorted(terminals)} need potentials, got {sorted(potentials)}")
        g = 1.0 / self.sheet
        metal = self.metal
        across = g * (metal[:, 1:] & metal[:, :-1])
        along = g * (metal[1:, :] & metal[:-1, :])
        tie = np.zeros(metal.shape)
        source = np.zeros(metal.shape)
        for terminal, mask, conductance in self.contacts:
            tie[mask] += conductance
            source[mask] += conductance * potentials[terminal]
        if injection is not None:
            source = source + np.where(metal, injection, 0.0)
        self._check_grounded(tie)

        diagonal = tie.copy()
        diagonal[:, 1:] += across
        diagonal[:, :-1] += across
        diagonal[1:, :] += along
        diagonal[:-1, :] += along
        diagonal[~metal] = 1.0

        def apply(v):
            out = diagonal * v
            out[:, 1:] -= across * v[:, :-1]
            out[:, :-1] -= across * v[:, 1:]
            out[1:, :] -= along * v[:-1, :]
            out[:-1, :] -= along * v[1:, :]
            return out

        v = conjugate_gradient(apply, source, diagonal, tolerance, limit)
        currents = {t: 0.0 for t in terminals}
        for terminal, mask, conductance in self.contacts:
            currents[terminal] += float(np.sum(conductance * (potentials[terminal] - v[mask])))
        return v, currents

    def _check_grounded(self, tie):
        """Every island of conductor needs a contact, or the system is singular."""
        count = len(self.pieces)
        grown = [dilate(mask) for mask in self.pieces]
        touching = [[j for j in range(count) if (grown[i] & self.pieces[j]).any()] for i in range(count)]
        island = list(range(count))
        changed = True
        while changed:
            changed = False
            for i in range(count):
                lowest = min(island[j] for j in touching[i])
                if lowest < island[i]:
                    island[i] = lowest
                    changed = True
        tied = {island[i] for i, mask in enumerate(self.pieces) if (tie[mask] > 0).any()}
        loose = set(island) - tied
        if loose:
            raise ValueError(f"{len(loose)} conductor island(s) without a contact")


def dilate(mask):
    out = mask.copy()
    out[1:, :] |= mask[:-1, :]
    out[:-1, :] |= mask[1:, :]
    out[:, 1:] |= mask[:, :-1]
    out[:, :-1] |= mask[:, 1:]
    return out


def conjugate_gradient(apply, b, diagonal, tolerance, limit):
    x = np.zeros_like(b)
    r = b - apply(x)
    z = r / diagonal
    p = z.copy()
    rz = np.sum(r * z)
    norm = np.sqrt(np.sum(b * b))
    for _ in range(limit):
        q = apply(p)
        alpha = rz / np.sum(p * q)
        x += alpha * p
        r -= alpha * q
        if np.sqrt(np.sum(r * r)) <= tolerance * norm:
            return x
        z = r / diagonal
        rz, previous = np.sum(r * z), rz
        p = z + (rz / previous) * p
    raise RuntimeError(f"no convergence in {limit} iterations")


def resistance(sheet, high, low):
    """Resistance between two terminals, with any others left open."""
    _, currents = sheet.solve({high: 1.0, low: 0.0})
    return 1.0 / currents[high]


def spread_resistance(sheet, terminal, region):
    """Series resistance seen by a current drawn evenly from the cells of region (a distributed gate)."""
    cells = region & sheet.metal
    if not cells.any():
        raise ValueError("the region holds no conductor")
    total = 1e-3
    injection = np.where(cells, total / cells.sum(), 0.0)
    v, _ = sheet.solve({terminal: 0.0}, injection)
    return float(np.sum(injection * v)) / total**2
