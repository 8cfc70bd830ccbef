import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import power, spicedata  # noqa: E402

# source name: (voltage vector, current vector, group); iref is drawn from vdda, so it is inside vdda's figure
SOURCES = {
    "vdda": ("v(vdda)", "i(vdda)", "analog"),
    "vrefp": ("v(refp_ideal)", "i(vrefp_src)", "analog"),
    "vrefn": ("v(refn_ideal)", "i(vrefn_src)", "analog"),
    "vcm": ("v(vcm_ideal)", "i(vcm_src)", "analog"),
    "vcmx": ("v(vcmx_ideal)", "i(vcmx_src)", "analog"),
    "vddd": ("v(vddd)", "i(vddd)", "digital"),
    "phi1": ("v(phi1_ideal)", "i(vphi1_src)", "digital"),
    "phi1e": ("v(phi1e_ideal)", "i(vphi1e_src)", "digital"),
    "strobe": ("v(strobe_ideal)", "i(vstrobe_src)", "digital"),
    "phi2": ("v(phi2_ideal)", "i(vphi2_src)", "digital"),
    "dither": ("v(dither_ideal)", "i(edither)", "digital"),
}
WINDOW_S = (300e-9, 1900e-9)  # 16 cycles after three of start-up


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    names = [vector for voltage, current, _ in SOURCES.values() for vector in (voltage, current)]
    data = spicedata.read_wrdata(run / "power.txt", names)
    sources = {name: (data[voltage], data[current]) for name, (voltage, current, _) in SOURCES.items()}
    groups = {name: group for name, (_, _, group) in SOURCES.items()}
    for name, (voltage, current) in sources.items():
        print(f"{name}_uw = {1e6 * power.mean_power(data['time'], voltage, current, *WINDOW_S):.4g}")
    for name, value in power.power_figures(data["time"], sources, groups, *WINDOW_S).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
