"""rasqfe's model of noise and errors: the equations.

Everything here is arithmetic on parameters that the block simulations measure at one corner
(model/blocks.py); nothing here simulates. Units are SI (A, V, F, S, Hz, s, C); frequencies are one
array f shared by every spectrum and transfer. The charge Q flows into the CSA's input `in`.

The chain, charge to shp (architecture, "Blocks"):

    CSA           V_csa / I_in = Z_csa = -1 / (Y_f (1 + Y_tot / (A Y_f)))                      (1)
                  Y_f   = j w C_f + g_f   feedback: Cf, the reset Mf and the wiring beside them
                  Y_tot = every admittance on `in` (detector, input device's gate, Cf, wiring)
                  A     = the amplifier's open-loop gain; at low frequency and with capacitive Y,
                          (1) is -1/(j w C_f) / (1 + C_tot/(A0 C_f)): the finite-gain factor
    pole-zero     I_pz = Y_pz V_csa,  Y_pz = j w C_pz + g_pz   (12 Cpz and 12 Mpz into pz)   (2)
    shaper        V_shp = Z_sh I_pz   (INT1, the passive RC, INT2, the baseline holder)      (3)
    so            H_Q = V_shp / I_in = Z_csa Y_pz Z_sh                                       (4)

The charge's response is H_Q times the spectrum of the bench's charge pulse (a trapezoid with 10 ns
edges and a 30 ns top); its peak per unit charge is the gain at shp, h_pk (V/C). Taken back to
time, it also gives the peaking time and the tail (undershoot) that the pole-zero mismatch leaves.

Noise at shp, each source as a current at `in` (or at pz) through the same transfers:

    series      S_s(f) = e_n^2(f) |Y_tot|^2 |H_Q|^2     e_n: the CSA's input-referred voltage
                                                         noise at its input device's gate, split by
                                                         a fit into white e_w^2 and flicker K_f/f^a
    parallel    S_p(f) = i_n^2 |H_Q|^2,   i_n^2 = 2 q I_det + 2 q I_f coth(V_SD / 2 U_T)
                (the detector's leakage shot noise; the reset Mf in weak inversion, whose forward
                and reverse currents each carry shot noise: their sum is I_f coth(V_SD / 2 U_T))
    pole-zero   S_z(f) = 2 q I_pz coth(V_SD / 2 U_T) |Z_sh|^2   (the 12 Mpz, straight into pz)
    shaper      S_sh(f): the output noise density at shp of the shaper, the peak detector and the
                discriminator (their own devices), measured

    ENC_x = sqrt(integral S_x df) / (q h_pk),   ENC = sqrt(sum of ENC_x^2)                  (5)

over the chain's noise band, 100 Hz to 100 MHz, as the noise bench integrates. The series and
parallel sources sit at the input, where the finite gain scales signal and noise alike; the
finite-gain factor (1 + C_tot/(A0 C_f)) therefore enters the ENC through the parts that come after
the CSA (pole-zero and shaper), by way of h_pk. It is printed as a figure of its own.

Pole-zero mismatch: the CSA's reset pole sits at w_f = g_f/C_f and the pole-zero zero at
w_z = g_pz/C_pz. They cancel when Mpz/Cpz equals N Mf/Cf, i.e. when

    pz_mismatch = (g_pz / C_pz) / (g_f / C_f) - 1 = 0                                      (6)

and otherwise leave a slow exponential current of Q N_c (w_z - w_f) e^{-w_f t} in I_pz, which the
shaper passes as a tail: an undershoot where w_z < w_f. The tail is read from H_Q's time response.
"""
import math

import numpy as np

Q_E = 1.602176634e-19      # C
K_B = 1.380649e-23         # J/K

BAND = (100.0, 100e6)      # Hz, the noise bench's integration band


_trapezoid = getattr(np, "trapezoid", None) or getattr(np, "trapz")


class ModelError(Exception):
    pass


def thermal_voltage(temp_c):
    return K_B * (temp_c + 273.15) / Q_E


def z_csa(y_f, y_tot, a):
    """Equation (1): the CSA's transimpedance from a current into `in` to csa_out."""
    return -1.0 / (y_f * (1.0 + y_tot / (a * y_f)))


def finite_gain_factor(c_tot, a0, c_f):
    """(1 + C_tot / (A0 C_f)): the charge that the finite open-loop gain leaves on `in`."""
    return 1.0 + c_tot / (a0 * c_f)


def h_q(y_f, y_tot, a, y_pz, z_sh):
    """Equation (4): charge (current at `in`) to shp."""
    return z_csa(y_f, y_tot, a) * y_pz * z_sh


def trapezoid_spectrum(f, edge=10e-9, top=30e-9):
    """Spectrum of a unit-charge trapezoid current (edges `edge`, top `top`), normalised to 1 at
    DC: two rectangles of width edge + top and edge convolved (sinc x sinc), with its delay."""
    w1, w2 = edge + top, edge
    s = np.sinc(f * w1) * np.sinc(f * w2)          # numpy's sinc is sin(pi x)/(pi x)
    return s * np.exp(-1j * math.pi * f * (w1 + w2))


def time_response(f, h, t_end=400e-6, df=250.0, f_max=200e6):
    """The causal time response of the transfer h (given at the increasing frequencies f) to a unit
    impulse: h is interpolated (real and imaginary parts, linear in log f; held below f[0], zero
    above f[-1]) onto a uniform grid 0..f_max in steps of df, and transformed back by an inverse
    real FFT. Returns (t, v), t from 0 up to t_end; df must resolve 1/t_end."""
    f = np.asarray(f, float)
    h = np.asarray(h, complex)
    if f.ndim != 1 or f.shape != h.shape or len(f) < 4 or np.any(np.diff(f) <= 0):
        raise ModelError("transfer: frequencies must increase, one value each")
    if df > 0.5 / t_end:
        raise ModelError("time_response: df too coarse for t_end")
    n = int(round(f_max / df))
    grid = np.arange(n + 1) * df
    lg = np.log10(np.maximum(grid, f[0]))
    lf = np.log10(f)
    re = np.interp(lg, lf, h.real, right=0.0)
    im = np.interp(lg, lf, h.imag, right=0.0)
    spec = re + 1j * im
    spec[0] = spec[0].real                           # the DC bin is real
    v = np.fft.irfft(spec, n=2 * n) * (2 * n) * df   # inverse of the continuous transform
    t = np.arange(2 * n) / (2 * n * df)
    keep = t <= t_end
    return t[keep], v[keep]


def pulse_figures(t, v):
    """(peak, t_peak, tail): the extreme of v (either sign), its time, and the largest excursion
    of the opposite sign after it, as a fraction of the peak (positive = an undershoot)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if len(t) != len(v) or len(v) < 3 or not np.all(np.isfinite(v)):
        raise ModelError("pulse: garbled response")
    k = int(np.argmax(np.abs(v)))
    peak = v[k]
    if peak == 0:
        raise ModelError("pulse: no response")
    after = v[k:] / peak
    tail = max(0.0, -float(np.min(after)))
    return float(peak), float(t[k]), tail


def band_integral(f, s, band=BAND):
    """integral of the density s (per Hz) over the band, trapezoids in f on the given points
    (those inside the band, with the band's ends interpolated in log f)."""
    f = np.asarray(f, float)
    s = np.asarray(s, float)
    lo, hi = band
    if f[0] > lo or f[-1] < hi:
        raise ModelError(f"spectrum from {f[0]:g} to {f[-1]:g} Hz does not cover the band")
    inside = (f > lo) & (f < hi)
    fs = np.concatenate(([lo], f[inside], [hi]))
    ss = np.interp(np.log10(fs), np.log10(f), s)
    return float(_trapezoid(ss, fs))


def fit_white_flicker(f, en2, band=(100.0, 1e6)):
    """e_n^2(f) = e_w^2 + K_f / f^a fitted in log space over the band (least squares on
    log e_n^2, a between 0.5 and 2.5). Returns (e_w2, k_f, a)."""
    from scipy.optimize import least_squares

    f = np.asarray(f, float)
    en2 = np.asarray(en2, float)
    sel = (f >= band[0]) & (f <= band[1]) & np.isfinite(en2) & (en2 > 0)
    if sel.sum() < 6:
        raise ModelError("series noise: too few points to fit")
    fx, yx = f[sel], en2[sel]

    def resid(p):
        ew2, kf, a = 10 ** p[0], 10 ** p[1], p[2]
        return np.log(ew2 + kf / fx ** a) - np.log(yx)

    hi = float(np.min(yx))
    lo_f = float(yx[0] * fx[0])
    res = least_squares(resid, [math.log10(hi), math.log10(lo_f), 1.0],
                        bounds=([-30, -30, 0.5], [0, 0, 2.5]))
    ew2, kf, a = 10 ** res.x[0], 10 ** res.x[1], res.x[2]
    return float(ew2), float(kf), float(a)


def parallel_density(i_det, i_f, v_sd, temp_c):
    """i_n^2 (A^2/Hz): the leakage's shot noise and the reset device's in weak inversion."""
    ut = thermal_voltage(temp_c)
    return 2 * Q_E * i_det + 2 * Q_E * abs(i_f) / math.tanh(v_sd / (2 * ut))


def pz_density(i_pz, v_sd, temp_c):
    """The 12 Mpz's shot noise straight into pz (A^2/Hz), as Mf's."""
    ut = thermal_voltage(temp_c)
    return 2 * Q_E * abs(i_pz) / math.tanh(v_sd / (2 * ut))


def pz_mismatch(g_f, c_f, g_pz, c_pz):
    """Equation (6)."""
    return (g_pz / c_pz) / (g_f / c_f) - 1.0


def enc_parts(f, p):
    """The model's ENC and its parts (e rms) from the measured parameters p (a dict: see
    model/blocks.py, `measure`). Returns a dict of figures."""
    h = h_q(p["y_f"], p["y_tot"], p["a"], p["y_pz"], p["z_sh"])
    t, v = time_response(f, h * trapezoid_spectrum(f))
    peak, t_pk, tail = pulse_figures(t, v)
    h_pk = abs(peak)                                   # V per C of charge
    hq2 = np.abs(h) ** 2
    # series: fitted white and flicker parts, and what the fit leaves (the measured spectrum
    # less the fit, where positive: the amplifier's rise above its pole)
    ew2, kf, a_f = fit_white_flicker(f, p["en2"])
    yt2 = np.abs(p["y_tot"]) ** 2
    s_white = ew2 * yt2 * hq2
    s_flicker = kf / f ** a_f * yt2 * hq2
    s_series = p["en2"] * yt2 * hq2
    s_par = p["in2"] * hq2
    s_pz = p["ipz2"] * np.abs(p["z_sh"]) ** 2
    s_sh = p["s_sh"]

    def enc(s):
        return math.sqrt(max(band_integral(f, s), 0.0)) / (Q_E * h_pk)

    out = {
        "enc_white_e": enc(s_white),
        "enc_flicker_e": enc(s_flicker),
        "enc_series_e": enc(s_series),
        "enc_parallel_e": enc(s_par),
        "enc_pz_e": enc(s_pz),
        "enc_shaper_e": enc(s_sh),
        "en_white_nv": math.sqrt(ew2) * 1e9,
        "kf_v2": kf,
        "flicker_slope": a_f,
        "gain_shp_mv_fc": h_pk * 1e-15 * 1e3,
        "peaking_us": t_pk * 1e6,
        "undershoot_pct": tail * 100,
    }
    # shp's rms noise and its rate of crossings in one direction (Rice: f0^2 = int f^2 S / int S)
    s_tot = s_series + s_par + s_pz + s_sh
    var = band_integral(f, s_tot)
    out["shp_noise_mv_rms"] = math.sqrt(var) * 1e3
    out["shp_zero_cross_hz"] = math.sqrt(band_integral(f, f ** 2 * s_tot) / var)
    out["enc_e"] = math.sqrt(out["enc_series_e"] ** 2 + out["enc_parallel_e"] ** 2
                             + out["enc_pz_e"] ** 2 + out["enc_shaper_e"] ** 2)
    return out


def held_amplitudes(q_fc, gain_shp_mv_fc, v_rest, pkd_in, pkd_out):
    """The held amplitudes (mV) at out for the charges q_fc: shp falls from its rest v_rest (V) by
    gain_shp x Q, and the peak detector's static transfer out(shp) (pkd_in, pkd_out: a sweep, V)
    maps both levels; the amplitude is out(rest) - out(rest - gain x Q). The model's only
    large-signal term is that transfer."""
    x = np.asarray(pkd_in, float)
    y = np.asarray(pkd_out, float)
    if len(x) != len(y) or len(x) < 4 or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise ModelError("peak detector's transfer: garbled sweep")
    order = np.argsort(x)
    x, y = x[order], y[order]
    levels = v_rest - np.asarray(q_fc, float) * gain_shp_mv_fc * 1e-3
    if levels.min() < x[0] or v_rest > x[-1]:
        raise ModelError("peak detector's transfer: the sweep does not cover shp's range")
    return (np.interp(v_rest, x, y) - np.interp(levels, x, y)) * 1e3


def fit_line(q_fc, amp_mv):
    """(gain mV/fC, offset mV, residual % of full scale) of the least-squares line, full scale the
    line's value at the largest charge (as the linearity bench's fit)."""
    q = np.asarray(q_fc, float)
    a = np.asarray(amp_mv, float)
    if len(q) < 3 or len(q) != len(a) or np.ptp(q) == 0:
        raise ModelError("fit: too few or equal charges")
    gain, offset = np.polyfit(q, a, 1)
    full = gain * q.max() + offset
    if full <= 0:
        raise ModelError("fit: no signal")
    return float(gain), float(offset), float(100 * np.max(np.abs(a - (gain * q + offset))) / full)


def model_parts(f, p):
    """The model's ENC by part (e rms), in the parts of the sizing record's measured table
    (design/enc_parts.py, PART_ORDER): the input device white and flicker (its flicker from the fit
    of its own input-referred density, its white the rest), the fold sink, the rest of the CSA (its
    other amplifier devices, the reset Mf's noise and the pole-zero copies'), the CSA's bias block,
    INT1, the rest of the shaper, the bias, the peak detector, the discriminator and the detector."""
    h = h_q(p["y_f"], p["y_tot"], p["a"], p["y_pz"], p["z_sh"])
    t, v = time_response(f, h * trapezoid_spectrum(f))
    h_pk = abs(pulse_figures(t, v)[0])
    hq2 = np.abs(h) ** 2
    yt2 = np.abs(p["y_tot"]) ** 2

    def e2(s):
        return max(band_integral(f, s), 0.0) / (Q_E * h_pk) ** 2

    inp = e2(p["en2_input"] * yt2 * hq2)
    _w, kf, a_f = fit_white_flicker(f, p["en2_input"])
    flick = min(e2(kf / f ** a_f * yt2 * hq2), inp)
    mf = e2((p["in2"] - p["in2_det"]) * hq2)
    pz = e2(p["ipz2"] * np.abs(p["z_sh"]) ** 2)
    parts = {
        "csa_input_white": inp - flick, "csa_input_flicker": flick,
        "csa_sink": e2(p["en2_sink"] * yt2 * hq2),
        "csa_rest": e2(p["en2_rest"] * yt2 * hq2) + mf + pz,
        "csa_bias": e2(p["en2_csab"] * yt2 * hq2),
        "int1": e2(p["ssh_int1"]), "rc_int2": e2(p["ssh_rc_int2"]),
        "bias": e2(p["en2_bias"] * yt2 * hq2),
        "pkd": e2(p["ssh_pkd"]), "disc": e2(p["ssh_disc"]),
        "det": e2(p["in2_det"] * hq2), "bench": 0.0,
    }
    out = {k: math.sqrt(v) for k, v in parts.items()}
    out["enc"] = math.sqrt(sum(parts.values()))
    return out
