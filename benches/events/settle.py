#!/usr/bin/env python3
"""The code that deck B1's loop holds after lock, from the logic's filter (rtl/hesper_logic.sv) run on this run's
line fit: the preset, the wait of d+1 edges after the watchdog lets go, the slew, its reversal, the settle walk and
the fine updates with their modulator, the encoder's carry and borrow, and the lock detector. The sampler is taken
as ideal: a code reads early when its line delay is under the reference period.

    settle.py T_PS PRE_C PRE_F COARSE_FILE FIT_FILE

COARSE_FILE holds every band at fine 0 and 8, FIT_FILE every fine code of one band (lines "coarse fine delay_ps
..."). A code of another band takes its band's line through fine 0 and 8. Prints "coarse fine" of the code for
B1's stop: of the codes the loop holds from 12 to 40 clk_dll cycles after lock (where B1's master looks for it),
the one whose delay lies nearest T_PS; the path goes to stderr.

Why the preset alone is not the answer: where the bands overlap (fine 0-3 of band k is fine 12-15 of band k-1 in
X) the slew overshoots the threshold by two codes (the loop delay), and a slew that runs below fine 0 borrows into
the band below, or above fine 15 carries into the band above, and the loop then dithers on that band's codes.
"""
import sys

C = 12            # coarse unit in fine LSBs (the logic's CUNIT at reset)
D = 2             # loop delay in decisions: e at edge k is about the code set at edge k-3
WAITC = D
UPD = D + 1
LOCK_N, LOCK_SC, LOCK_WIN, LOSS_N = 8, 3, 4, 16
M_SLEW, M_SETTLE, M_FINE, M_WAIT = "slew", "settle", "fine", "wait"
V_MAX = 7 * C + 15


def delays(coarse_file, fit_file):
    pts = {}
    for path in (coarse_file, fit_file):
        for line in open(path):
            w = line.split()
            if len(w) >= 3 and w[0].isdigit():
                pts[(int(w[0]), int(w[1]))] = float(w[2])
    fit_band = [c for (c, f) in pts if f not in (0, 8)]

    def delay(c, f):
        if (c, f) in pts:
            return pts[(c, f)]
        d0, d8 = pts[(c, 0)], pts[(c, 8)]
        return d0 + (d8 - d0) * f / 8.0
    return delay, fit_band


def run(t_ps, pre, delay, edges=400):
    coarse, fine = pre
    hist = [(coarse, fine)] * 4          # codes set at the last edges (the preset held through the watchdog)
    mode, rmode, cnt = M_WAIT, M_SLEW, 0
    xq = (C * coarse + fine) * 4
    acc, dir_q, dir_v = 0, 0, 0
    lock, xref, wn, sc, run1, last_e = 0, 0, 0, 0, 0, 0
    t_lock = None
    path = []
    for k in range(edges):
        v_cur = C * coarse + fine
        c2 = hist[-3]                    # the code judged now (set 3 edges before)
        v2 = C * c2[0] + c2[1]
        e = 1 if delay(*c2) < t_ps else 0
        xn, accn, cntn, moden, dirn, dirvn = xq, acc, cnt, mode, dir_q, dir_v
        upd, cy, tgt = 0, 0, v_cur
        if mode == M_WAIT:
            if cnt == WAITC:
                moden, cntn = rmode, 0
            else:
                cntn = cnt + 1
        elif mode == M_SLEW:
            xn = v_cur * 4
            if dir_v and e != dir_q:
                x_rev = v2 * 4 + 2 if e else v2 * 4 - 2
                xn = min(x_rev, V_MAX * 4)
                if not e and v2 == 0:
                    xn = 0
                moden, cntn, accn = M_SETTLE, 0, 0
                tgt = xn >> 2
            else:
                tgt = (v_cur if v_cur == V_MAX else v_cur + 1) if e else (v_cur if v_cur == 0 else v_cur - 1)
            dirn, dirvn = e, 1
        elif mode == M_SETTLE:
            tgt = xq >> 2
            if v_cur != tgt:
                cntn = 0
            elif cnt == WAITC:
                upd, moden, cntn = 1, M_FINE, 0
            else:
                cntn = cnt + 1
        elif mode == M_FINE:
            if cnt == UPD - 1:
                upd, cntn = 1, 0
            else:
                cntn = cnt + 1
        if upd:
            xn = (min(xq + 1, V_MAX * 4)) if e else max(xq - 1, 0)
        if moden == M_FINE:
            s = acc + (xn & 3)
            cy, accn = s >> 2, s & 3
            tgt = min((xn >> 2) + cy, V_MAX)
        # lock detector
        if upd:
            chg = 1 if e != last_e else 0
            run1n = 1 if chg else run1 + 1
            last_e, run1 = e, run1n
            if abs(xn - xref) > LOCK_WIN:
                xref, wn, sc = xn, 0, 0
            elif wn == LOCK_N - 1:
                if sc + chg >= LOCK_SC and not lock:
                    lock, t_lock = 1, k
                xref, wn, sc = xn, 0, 0
            else:
                wn, sc = wn + 1, sc + chg
        if moden == M_SETTLE and mode == M_SLEW:
            xref, wn, sc, run1 = xn, 0, 0, 0
        # encoder: one step a cycle
        if tgt > v_cur:
            if fine != 15:
                fine += 1
            elif coarse != 7:
                coarse, fine = coarse + 1, 15 - C
        elif tgt < v_cur:
            if fine != 0:
                fine -= 1
            elif coarse != 0:
                coarse, fine = coarse - 1, C
        mode, xq, acc, cnt, dir_q, dir_v = moden, xn, accn, cntn, dirn, dirvn
        hist.append((coarse, fine))
        path.append((k, mode, xq / 4.0, coarse, fine, e))
    return path, t_lock


def main():
    if len(sys.argv) != 6:
        sys.exit("usage: settle.py T_PS PRE_C PRE_F COARSE_FILE FIT_FILE")
    t_ps = float(sys.argv[1])
    pre = (int(sys.argv[2]), int(sys.argv[3]))
    delay, _ = delays(sys.argv[4], sys.argv[5])
    path, t_lock = run(t_ps, pre, delay)
    if t_lock is None:
        sys.exit("settle.py: the filter run on the fit never locks")
    seen = sorted({(c, f) for (k, m, x, c, f, e) in path if t_lock + 12 <= k <= t_lock + 40})
    best = min(seen, key=lambda cf: abs(delay(*cf) - t_ps))
    trail = " ".join("%d,%d" % (c, f) for (k, m, x, c, f, e) in path[:t_lock + 41])
    print("settle: from (%d,%d): lock at edge %d, codes after it %s, stop code (%d,%d) at %.3f ps; path %s"
          % (pre[0], pre[1], t_lock, " ".join("(%d,%d) %.3f" % (c, f, delay(c, f)) for c, f in seen),
             best[0], best[1], delay(*best), trail), file=sys.stderr)
    print(best[0], best[1])


if __name__ == "__main__":
    main()
