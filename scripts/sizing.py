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


def interp(x, xs, ys):
    x = min(max(x, xs[0]), xs[-1])
    for x0, x1, y0, y1 in zip(xs, xs[1:], ys, ys[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return ys[-1]


def main():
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


if __name__ == "__main__":
    main()


def chosen():
    """The array as built: widths set by the power at typical, not by equation 13."""
    wn, wp = 31 * 2 * 60 / 2, 31 * 2 * 150 / 2          # per leg: 31 cells of 60 um and 150 um
    rho_n = interp(106, VDS_MV, RHO_N)
    rho_p = interp(192, VDS_MV, RHO_P)
    ron = rho_n / wn + rho_p / wp
    p_gate = 2 * DRIVER_EXCESS * (CG_N * wn + CG_P * wp) * VDD**2 * F0
    p_load = 8 * VDD**2 * R_LOAD / (math.pi**2 * (R_LOAD + ron + 0.14)**2)
    p_dc = 8 * VDD**2 / (math.pi**2 * (R_LOAD + ron + 0.14))
    print(f"\nbuilt: Wn {wn:.0f} um, Wp {wp:.0f} um a leg, Ron,n + Ron,p {ron:.3f} ohm, "
          f"load {p_load*1e3:.1f} mW, bridge {p_dc*1e3:.1f} mW, gates with drivers {p_gate*1e3:.1f} mW, "
          f"efficiency {p_load/(p_dc+p_gate)*100:.1f} %")


if __name__ == "__main__":
    chosen()
