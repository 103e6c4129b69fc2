import math
import os
import resource
import sys
from pathlib import Path

from model.extract import ExtractionError, STATES, run, write_parameters
from model.volterra import Device, Network, iip3


def device_of(state):
    return Device(g1=state["g1"], g2=state["g2"], g3=state["g3"], beta=state["beta"],
                  rbb=state["rbb_ohm"], re=state["re_ohm"], cbe=state["cbe_f"])


def figure(name, value):
    if not math.isfinite(value):
        raise ExtractionError(f"{name} is {value}")
    print(f"{name} = {value:.6g}")


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        parameters, checks = run(dict(os.environ), workdir)
        for state in STATES:
            figures = parameters[state]
            result = iip3(device_of(figures), Network(**figures["network"]), f1=840e6, f2=880e6)
            figures["iip3_dbm"] = result.iip3_dbm
            figures["iip3_amplitude_v"] = result.amplitude_v

            # first order of the volterra network against the path's own gain
            zt = complex(*figures["zt_ohm"])
            model_s21 = 2 * zt * result.gm
            checks[state]["s21_model_error_db"] = 20 * math.log10(abs(model_s21)) - figures["s21_db"]
            checks[state]["s21_model_error_deg"] = (math.degrees(math.atan2(model_s21.imag, model_s21.real))
                                                    - figures["s21_deg"] + 180) % 360 - 180
        write_parameters(parameters, workdir / "parameters.json")

        for state in STATES:
            figures = parameters[state]
            figure(f"iip3_{state}_dbm", figures["iip3_dbm"])
            figure(f"ic_{state}_ma", 1e3 * figures["ic_a"])
        figure("iip3_step_db", parameters["high"]["iip3_dbm"] - parameters["low"]["iip3_dbm"])
        for state in STATES:
            figures = parameters[state]
            figure(f"s21_{state}_db", figures["s21_db"])
            figure(f"s11_{state}_db", figures["s11_db"])
            figure(f"s22_{state}_db", figures["s22_db"])
            figure(f"zin_{state}_re_ohm", figures["zin_ohm"][0])
            figure(f"zin_{state}_im_ohm", figures["zin_ohm"][1])
            figure(f"zout_{state}_re_ohm", figures["zout_ohm"][0])
            figure(f"zout_{state}_im_ohm", figures["zout_ohm"][1])
            figure(f"vce_{state}_v", figures["vce_v"])
            figure(f"junction_rise_{state}_k", figures["junction_rise_k"])
            figure(f"g1_{state}_ms", 1e3 * figures["g1"])
            figure(f"g2_{state}", figures["g2"])
            figure(f"g3_{state}", figures["g3"])
            figure(f"beta_{state}", figures["beta"])
            figure(f"rbb_{state}_ohm", figures["rbb_ohm"])
            figure(f"re_{state}_ohm", figures["re_ohm"])
            figure(f"cbe_{state}_ff", 1e15 * figures["cbe_f"])
            for name, value in checks[state].items():
                figure(f"{name}_{state}", value)
        network = parameters["high"]["network"]
        figure("cblk_pf", 1e12 * network["cblk"])
        figure("cbe_external_pf", 1e12 * network["cbe_external"])
        figure("rb_kohm", 1e-3 * network["rb"])
        figure("lg_nh", 1e9 * network["lg"])
        figure("le_nh", 1e9 * network["le"])
        detector = parameters["detector"]
        figure("detector_offset_mv", 1e3 * detector["offset_v"])
        for amplitude, rise in zip(detector["collector_amplitude_v"], detector["rise_v"]):
            figure(f"detector_rise_{1e3 * amplitude:.0f}mv_mv", 1e3 * rise)
        figure("detector_slope_mv_db", 1e3 * detector["slope_v_per_db"])
        comparator = parameters["comparator"]
        figure("trip_up_mv", 1e3 * comparator["trip_up_v"])
        figure("trip_down_mv", 1e3 * comparator["trip_down_v"])
        figure("comparator_delay_ns", 1e9 * comparator["delay_s"])
        settling = parameters["settling"]
        figure("tau_up_ns", 1e9 * settling["tau_up_s"])
        figure("tau_down_ns", 1e9 * settling["tau_down_s"])
    except (ExtractionError, ValueError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_s", usage.ru_utime + usage.ru_stime)
    return 0


if __name__ == "__main__":
    sys.exit(main())
