# Curves

transimpedance.png, noise.png, wake.png and eye.png are generated files: `make curves` runs
`doc/curves.py`, which runs the ac (at VTUNE 0.6, 0.9 and 1.2 V), noise, wake and sim benches once
each with `signoff sim signoff/gleam-link.toml BENCH --corner tt --samples 0` and draws these
files from the raw files of those runs. Each plot names its run under it. The figures that the
runs printed are in `build/curves/figures.txt`, beside the raw files; neither is committed.

model_eye.png is generated too: `make eye CORNER=tt` runs the model bench (`signoff sim
signoff/gleam-link.toml model --corner tt --samples 0`) and `python3 -m gleam.eye` draws the eye
that the bench left in its run folder.
