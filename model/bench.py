"""The model bench: block runs for the parameters of this corner and sample, then the model's figures. A nominal
run gives SNDR and DR at its trimmed code; a mismatch sample gives IM3, which is all that its mismatch moves."""

from putlock import sim
from putlock.design import BANDWIDTH

from . import blocks, figures
from .__main__ import describe
from .parameters import Parameters


def main():
    path, sample = blocks.measure(sim.environment())
    params = Parameters.load(path)
    print(describe(params))
    print(f"loop_k = {params.loop_k:.4f}")
    print(f"edge_spread_model_ps = {params.edge_spread_s() * 1e12:.2f}")
    print(f"input_noise_dbfs = {params.input_noise_dbfs:.2f}   # in {BANDWIDTH / 1e6:g} MHz, an estimate from .noise")
    if not sample:
        print(f"sndr_db = {figures.sndr_db(params):.3f}")
        print(f"dr_db = {figures.dr_db(params):.3f}")
    two_tones = figures.im3(params)
    print(f"im3_dbc = {two_tones['im3_dbc']:.3f}")
    if two_tones["bound"]:
        print("neither third-order product stands above the noise, so im3_dbc is an upper bound")


if __name__ == "__main__":
    sim.command(main)
