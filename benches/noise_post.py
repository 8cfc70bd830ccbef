import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import noise, spicedata  # noqa: E402


def figures(run):
    """Phi2 common mode and noise figures of a finished run in the given folder."""
    phi1 = spicedata.read_wrdata(run / "noise_phi1.txt", ["onoise_spectrum"])
    phi2 = spicedata.read_wrdata(run / "noise_phi2.txt", ["onoise_spectrum"])
    gain = spicedata.read_wrdata(run / "noise_gain.txt", ["dac_to_top", "dac_to_out"])
    tran = spicedata.read_wrdata(run / "noise_tran.txt", ["v(topp)", "v(topn)"])
    held = spicedata.read_wrdata(run / "noise_hold.txt", ["v(topp)", "v(topn)"])

    # PHI2 OPERATING POINT
    common_mode = noise.top_common_mode(tran["time"], tran["v(topp)"], tran["v(topn)"])
    noise.check_hold(held["v(topp)"][0], held["v(topn)"][0], common_mode)

    # NOISE
    sampled_top = noise.integrated_rms(phi1["frequency"], phi1["onoise_spectrum"])
    output = noise.integrated_rms(phi2["frequency"], phi2["onoise_spectrum"])
    found = {"top_cm_v": common_mode}
    found.update(noise.input_referred(sampled_top, output, gain["dac_to_top"][0], gain["dac_to_out"][0]))
    return found


def main():
    found = figures(Path(os.environ["SIGNOFF_DIR"]))
    print(f"top_cm_v = {found.pop('top_cm_v'):.4f}")
    for name, value in found.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
