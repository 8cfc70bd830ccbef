import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import noise, spicedata  # noqa: E402


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    phi1 = spicedata.read_wrdata(run / "noise_phi1.txt", ["onoise_spectrum"])
    phi2 = spicedata.read_wrdata(run / "noise_phi2.txt", ["onoise_spectrum"])
    gain = spicedata.read_wrdata(run / "noise_gain.txt", ["dac_to_top", "dac_to_out"])
    tran = spicedata.read_wrdata(run / "noise_tran.txt", ["v(topp)", "v(topn)"])
    held = spicedata.read_wrdata(run / "noise_hold.txt", ["v(topp)", "v(topn)"])

    # PHI2 OPERATING POINT
    common_mode = noise.top_common_mode(tran["time"], tran["v(topp)"], tran["v(topn)"])
    noise.check_hold(held["v(topp)"][0], held["v(topn)"][0], common_mode)
    print(f"top_cm_v = {common_mode:.4f}")

    # NOISE
    sampled_top = noise.integrated_rms(phi1["frequency"], phi1["onoise_spectrum"])
    output = noise.integrated_rms(phi2["frequency"], phi2["onoise_spectrum"])
    figures = noise.input_referred(sampled_top, output, gain["dac_to_top"][0], gain["dac_to_out"][0])
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
