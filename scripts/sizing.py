#!/usr/bin/env python3
"""Switch width by the optimum of on-resistance against gate charge, iterated on VDS."""
import math

# Block runs of benches/switch_char.sp at tt (signoff sim ... switch_char --corner tt)
VDS_MV = [50, 100, 200, 300, 400]
RHO_N = [845.02, 877.34, 949.12, 1034.7, 1149.4]      # ohm um
RHO_P = [3699.4, 3801.0, 4018.5, 4257.4, 4520.3]      # ohm um
CG_N = 1.4437e-15                                     # F/um, gate step with the drain switching
CG_P = 1.03e-15

VDD = 1.8
F0 = 990e6
R_LOAD = 20.0            # differential load presented by the L-match
P_TARGET = 0.1125        # W at the bridge output for about 20.2 dBm at the coil
DRIVER_EXCESS = 1.5      # chain gates over switch gates, as in the reference design

# Fixed-load iteration. The power bench at tt with the drawn wire loads measured REF_DBM at
# REF_WN and REF_WP per cell; the bridge sees R_BENCH in series with the switches and
# R_WIRE of grid and bondwires. What is left over SPEC_DBM + SPARE_DB is all that
# extraction may cost.
REF_WN, REF_WP = 64.0, 160.0
REF_DBM = 20.16
REF_GATE_MW = 74.0
R_BENCH = 20.78
R_WIRE = 0.14
CELLS = 31
SPEC_DBM = 20.0
SPARE_DB = 0.15


def interp(x, xs, ys):
    x = min(max(x, xs[0]), xs[-1])
    for x0, x1, y0, y1 in zip(xs, xs[1:], ys, ys[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return ys[-1]


def optimum():
    vdsn, vdsp = 0.1, 0.3
    ratio = None
    print("iteration  vdsn_mV  vdsp_mV  rho_n  rho_p  Wp/Wn  a_ohm_mm  b_fF_um  Wn_um  Wp_um  Ron_sum  eta_max")
    for iteration in range(1, 7):
        rho_n = interp(vdsn * 1000, VDS_MV, RHO_N)
        rho_p = interp(vdsp * 1000, VDS_MV, RHO_P)

        # PMOS wider by about sqrt(rho_p/rho_n) at equal gate charge per micron
        ratio = math.sqrt(rho_p * CG_N / (rho_n * CG_P))
        a = (rho_n + rho_p / ratio) * 1e-6             # ohm m per metre of NMOS width
        b = 2 * DRIVER_EXCESS * (CG_N + ratio * CG_P) * 1e6   # F per metre of NMOS width, both legs

        # equation 13 and 14 of the reference, with W the NMOS width of one leg
        root = math.sqrt(a * b * F0)
        width = math.pi**2 * a * P_TARGET / (8 * VDD**2) * (1 / root + 2)
        eta = 1 / (math.pi**2 / 8 * (1 + 2 * root + 2 * root**2))
        ron = a / width

        # drops at the peak current, equation 1 with the load fixed at R_LOAD
        current = (4 / math.pi) * VDD / (R_LOAD + ron)
        print(f"{iteration:9d}  {vdsn*1000:7.0f}  {vdsp*1000:7.0f}  {rho_n:5.0f}  {rho_p:5.0f}  "
              f"{ratio:5.2f}  {a*1e3:8.3f}  {b*1e9:7.2f}  {width*1e6:5.0f}  {width*ratio*1e6:5.0f}  "
              f"{ron:7.3f}  {eta:7.3f}")
        new_vdsn = current * rho_n / (width * 1e6)
        new_vdsp = current * rho_p / (width * ratio * 1e6)
        if abs(new_vdsn - vdsn) < 0.002 and abs(new_vdsp - vdsp) < 0.002:
            break
        vdsn, vdsp = new_vdsn, new_vdsp


def ron_at(wn, wp, vdsn, vdsp):
    """Ron,n + Ron,p of the array for per-cell widths, at the given drops."""
    return (interp(vdsn * 1000, VDS_MV, RHO_N) / (CELLS * wn)
            + interp(vdsp * 1000, VDS_MV, RHO_P) / (CELLS * wp))


def settled_ron(wn, wp):
    """Iterate the drops at the peak bridge current until they settle."""
    vdsn, vdsp = 0.1, 0.2
    for _ in range(20):
        current = (4 / math.pi) * VDD / (R_BENCH + R_WIRE + ron_at(wn, wp, vdsn, vdsp))
        new_vdsn = current * interp(vdsn * 1000, VDS_MV, RHO_N) / (CELLS * wn)
        new_vdsp = current * interp(vdsp * 1000, VDS_MV, RHO_P) / (CELLS * wp)
        if abs(new_vdsn - vdsn) < 1e-4 and abs(new_vdsp - vdsp) < 1e-4:
            break
        vdsn, vdsp = new_vdsn, new_vdsp
    return ron_at(wn, wp, vdsn, vdsp), vdsn, vdsp


def fixed_load():
    """Coil power at tt against width, scaled from the measured reference run by the
    bridge's series resistance, and what it leaves for extraction."""
    target = SPEC_DBM + SPARE_DB
    ref_ron, _, _ = settled_ron(REF_WN, REF_WP)
    ratio = REF_WP / REF_WN
    print(f"\nfixed load: at least {target:.2f} dBm at tt on the schematic")
    print("Wn_um  Wp_um  vdsn_mV  vdsp_mV  Ron_sum  coil_dBm  left_dB  gate_mW")
    for wn in (48, 52, 56, 60, 64, 68, 72, 75):
        wp = wn * ratio
        ron, vdsn, vdsp = settled_ron(wn, wp)
        dbm = REF_DBM + 20 * math.log10((R_BENCH + R_WIRE + ref_ron) / (R_BENCH + R_WIRE + ron))
        gate = REF_GATE_MW * wn / REF_WN
        mark = "  <- built" if wn == REF_WN else ""
        print(f"{wn:5.0f}  {wp:5.0f}  {vdsn*1000:7.0f}  {vdsp*1000:7.0f}  {ron:7.3f}  {dbm:8.2f}  "
              f"{dbm - target:7.2f}  {gate:7.1f}{mark}")


if __name__ == "__main__":
    optimum()
    fixed_load()
