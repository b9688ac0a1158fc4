import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from corner import BenchError  # noqa: E402

ERRORS = np.array([-200e-12, -100e-12, -40e-12, 0.0, 40e-12, 100e-12, 200e-12])


# FIT

def hinge(errors, zero, up, dn):
    errors = np.asarray(errors, dtype=float)
    return zero + up * np.clip(errors, 0, None) + dn * np.clip(errors, None, 0)


@pytest.mark.parametrize("up, dn", [(-6e-6, -9e-6), (-9e-6, -6e-6), (30e-6, 24e-6), (24e-6, 30e-6)])
def test_fit_returns_slopes_and_zero(up, dn):
    zero, found_up, found_dn = model.fit_pump_charge(ERRORS, hinge(ERRORS, -0.4e-15, up, dn))
    assert zero == pytest.approx(-0.4e-15, rel=1e-6)
    assert found_up == pytest.approx(up, rel=1e-6)
    assert found_dn == pytest.approx(dn, rel=1e-6)


def test_fit_takes_measured_errors_off_zero():
    errors = ERRORS + 18e-12
    zero, up, dn = model.fit_pump_charge(errors, hinge(errors, 0.3e-15, 20e-6, 25e-6))
    assert (zero, up, dn) == pytest.approx((0.3e-15, 20e-6, 25e-6), rel=1e-6)


@pytest.mark.parametrize("errors", [ERRORS[2:], ERRORS[:-2], np.delete(ERRORS, 3)])
def test_fit_with_too_few_points_fails(errors):
    # one side short of two points, or no point near zero
    with pytest.raises(BenchError, match="too few"):
        model.fit_pump_charge(errors, hinge(errors, 0.0, 1e-6, 1e-6))


def test_fit_of_garbled_points_fails():
    charges = hinge(ERRORS, 0.0, 1e-6, 1e-6)
    broken = charges.copy()
    broken[2] = np.nan
    with pytest.raises(BenchError, match="not finite"):
        model.fit_pump_charge(ERRORS, broken)
    with pytest.raises(BenchError, match="equal"):
        model.fit_pump_charge(ERRORS, charges[:-1])


# CHARGE OF EACH COMPARISON

def comparison_waves(errors, up1=7e-6, dn1=8e-6, up2=30e-6, dn2=33e-6, zero1=-0.2e-15, zero2=0.5e-15,
                     spacing=16e-9, first=4e-9, reset=0.4e-9, tail=None):
    """Reference and fb at the PFD, and the pump currents of the PFD pulses.

    Pump 1 sinks on up and sources on dn, pump 2 the other way, and the zero charge flows during the
    reset overlap. tail adds an idle current after each comparison, growing with the error.
    """
    step = 2e-12
    time = np.arange(0.0, first + len(errors) * spacing + step / 2, step)
    reference, feedback = np.zeros_like(time), np.zeros_like(time)
    current1, current2 = np.zeros_like(time), np.zeros_like(time)
    for k, error in enumerate(errors):
        ref = first + k * spacing + 7e-12
        fb = ref + error
        reference += 1.8 * ((time >= ref) & (time < ref + 4e-9))
        feedback += 1.8 * ((time >= fb) & (time < fb + 4e-9))
        up = (time >= ref) & (time < fb)
        dn = (time >= fb) & (time < ref)
        both = (time >= max(ref, fb)) & (time < max(ref, fb) + reset)
        current1 += -up1 * up + dn1 * dn + zero1 / reset * both
        current2 += up2 * up - dn2 * dn + zero2 / reset * both
        if tail is not None:
            late = (time >= ref + 8e-9) & (time < ref + 10e-9)
            current1 += tail * error / 1e-9 * late
    return time, {"ref": reference, "fb": feedback, "p1": current1, "p2": current2}


def test_comparison_charges_follow_the_pulses():
    time, wave = comparison_waves(ERRORS)
    rows = model.comparison_charges(time, wave, 0.9, ERRORS.size)
    assert rows[:, 0] == pytest.approx(ERRORS, abs=1e-13)
    step = 2e-12
    assert rows[:, 1] == pytest.approx(hinge(ERRORS, -0.2e-15, -7e-6, -8e-6), abs=7e-6 * step)
    assert rows[:, 2] == pytest.approx(hinge(ERRORS, 0.5e-15, 30e-6, 33e-6), abs=33e-6 * step)


def test_unsettled_pumps_or_missing_edges_fail():
    time, wave = comparison_waves(ERRORS, tail=1e-6)
    with pytest.raises(BenchError, match="pump 1 is still settling"):
        model.comparison_charges(time, wave, 0.9, ERRORS.size)
    time, wave = comparison_waves(ERRORS)
    with pytest.raises(BenchError, match="expected"):
        model.comparison_charges(time, wave, 0.9, ERRORS.size + 1)
    wave["fb"][:] = 0.0
    with pytest.raises(BenchError):
        model.comparison_charges(time, wave, 0.9, ERRORS.size)


# SCALES

def pump_params():
    return {"vdd": 1.8, "ring_v0": 0.8, "tail_k": 1e-3, "tail_vt": 0.0, "cp_slope": -0.4, "cp_curve": 1.5,
            "cp1_ratio": 0.004, "cp1_ratio_band": 0.003, "cp1_ratio_div": 0.002,
            "cp2_ratio": 0.03, "cp2_ratio_div": 0.004}


def test_scales_from_the_slopes():
    params = pump_params()
    one = float(model.pump_current(params, 1, 4, 8, 0.75, side="dc"))
    two = float(model.pump_current(params, 2, 4, 8, 0.75, side="dc"))
    assert one == pytest.approx(0.007 * 1e-3 * 1.05 ** 2 * (1 + 0.02 + 1.5 * 0.0025))
    fits = {1: (-0.2e-15, -0.9 * one, -1.1 * one), 2: (0.5e-15, 1.2 * two, 0.8 * two)}
    found = model.charge_scales(params, fits, 4, 0.75)
    assert found == pytest.approx({"cp1_up_scale": 0.9, "cp1_dn_scale": 1.1, "cp1_zero_c": -0.2e-15,
                                   "cp2_up_scale": 1.2, "cp2_dn_scale": 0.8, "cp2_zero_c": 0.5e-15})
    params.update(found)
    assert model.pump_current(params, 1, 4, 8, 0.75, side="up") == pytest.approx(0.9 * one)
    assert model.pump_current(params, 1, 4, 8, 0.75, side="dn") == pytest.approx(1.1 * one)
    assert model.pump_current(params, 2, 4, 8, 0.75) == pytest.approx(1.0 * two)


def test_a_slope_of_the_wrong_sign_fails():
    params = pump_params()
    one = float(model.pump_current(params, 1, 4, 8, 0.75, side="dc"))
    two = float(model.pump_current(params, 2, 4, 8, 0.75, side="dc"))
    with pytest.raises(BenchError, match="pump 1 up"):
        model.charge_scales(params, {1: (0.0, one, -one), 2: (0.0, two, two)}, 4, 0.75)
    with pytest.raises(BenchError, match="pump 2 dn"):
        model.charge_scales(params, {1: (0.0, -one, -one), 2: (0.0, two, -two)}, 4, 0.75)


# MODEL IN ICARUS

CHARGE_BENCH = """`timescale 1ps/1fs
module charge_bench;
    logic ref_in = 1'b0, fb = 1'b0;
    wire up, dn;
    real phase_err_s, i_src, g_src, i_kick, vctrl_c1, vdrive;
    real vctrl = VCTRL, i_tail = TAIL;
    real q2 = 0.0, last_i = 0.0, last_s = 0.0, start_v;

    lobrin_pfd_model #(.ref_delay_s(88e-12), .reset_s(RESET)) pfd (
        .ref_in(ref_in), .fb(fb), .pd(1'b0), .up(up), .dn(dn), .phase_err_s(phase_err_s));
    lobrin_cp_model #(.ratio1(0.004), .ratio1_band(0.003), .ratio1_div(0.002), .ratio2(0.03), .ratio2_div(0.004),
                      .slope(-0.4), .curve(1.5), .v0(0.8), .overlap_s(RESET), .c1_f(20e-12), SCALES) cp (
        .up(up), .dn(dn), .preset(1'b0), .pd(1'b0), .band(3'd4), .div(2'd2), .vctrl(vctrl), .i_tail(i_tail),
        .i_src(i_src), .g_src(g_src), .i_kick(i_kick));
    lobrin_lf_model #(.c1_f(20e-12), .v_start(VCTRL)) lf (
        .i_src(i_src), .g_src(g_src), .vctrl(vctrl_c1), .vdrive(vdrive));

    always @(i_kick) begin
        q2 = q2 + last_i * ($realtime * 1e-12 - last_s);
        last_s = $realtime * 1e-12;
        last_i = i_kick;
    end

    // fb follows the reference at the PFD, 88 ps after ref_in, by error_ps
    task automatic compare(input real error_ps);
        start_v = vctrl_c1;
        q2 = 0.0;
        fork
            begin #300 ref_in = 1'b1; #4000 ref_in = 1'b0; end
            begin #(388.0 + error_ps) fb = 1'b1; #4000 fb = 1'b0; end
        join
        #8000 $display("comparison %0.3f %0.6e %0.6e %0.6e", error_ps, phase_err_s, (vctrl_c1 - start_v) * 20e-12, q2);
    endtask

    initial begin
        #4000;
COMPARISONS
        $display("end %0.6f", $realtime);
        $finish;
    end
endmodule
"""


def run_charge_bench(tmp_path, scales, vctrl=0.75, tail=1e-3, reset=0.39e-9):
    errors = "\n".join(f"        compare({value * 1e12:.1f});" for value in ERRORS)
    text = (CHARGE_BENCH.replace("VCTRL", f"{vctrl}").replace("TAIL", f"{tail}").replace("RESET", f"{reset}")
            .replace("COMPARISONS", errors).replace("SCALES", ", ".join(f".{k}({v})" for k, v in scales.items())))
    (tmp_path / "charge.sv").write_text(text)
    built = subprocess.run(["iverilog", "-g2012", "-s", "charge_bench", "-o", str(tmp_path / "charge"),
                            str(tmp_path / "charge.sv"), str(model.MODEL)], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "charge")], capture_output=True, text=True)
    assert run.returncode == 0 and "ERROR" not in run.stdout, run.stdout + run.stderr
    model.check_end(run.stdout, "charge")
    rows = np.array([[float(v) for v in line.split()[1:]] for line in run.stdout.splitlines()
                     if line.startswith("comparison")])
    assert rows.shape == (ERRORS.size, 4)
    return rows


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
@pytest.mark.parametrize("up1, dn1, up2, dn2", [(0.8, 1.15, 1.2, 0.9), (1.15, 0.8, 0.9, 1.2)])
def test_model_moves_the_fitted_charge(tmp_path, up1, dn1, up2, dn2):
    scales = {"up_scale1": up1, "dn_scale1": dn1, "zero_c1": -0.3e-15,
              "up_scale2": up2, "dn_scale2": dn2, "zero_c2": 0.6e-15}
    rows = run_charge_bench(tmp_path, scales)
    params = dict(pump_params(), tail_k=1e-3, tail_vt=1.8 - 0.75 - 1.0)
    one = float(model.pump_current(params, 1, 4, 8, 0.75, side="dc"))
    two = float(model.pump_current(params, 2, 4, 8, 0.75, side="dc"))
    assert rows[:, 0] * 1e-12 == pytest.approx(rows[:, 1], abs=1e-15)
    expected1 = hinge(ERRORS, -0.3e-15, -up1 * one, -dn1 * one)
    expected2 = hinge(ERRORS, 0.6e-15, up2 * two, dn2 * two)
    assert rows[:, 2] == pytest.approx(expected1, abs=0.02 * np.max(np.abs(expected1)))
    assert rows[:, 3] == pytest.approx(expected2, abs=0.02 * np.max(np.abs(expected2)))
    for column, zero, up, dn in ((2, -0.3e-15, -up1 * one, -dn1 * one), (3, 0.6e-15, up2 * two, dn2 * two)):
        found = model.fit_pump_charge(ERRORS, rows[:, column])
        assert found == pytest.approx((zero, up, dn), rel=0.02, abs=0.02 * 1e-15)
