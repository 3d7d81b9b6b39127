import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = {"linearity": "records/model_linearity.sp", "noise": "records/model_noise.sp"}
CARD_LINE = re.compile(r"^\.model\s+purediff_ota_fit\s+purediff_ota_model\b", re.MULTILINE)


def main():
    parser = argparse.ArgumentParser(description="plain ngspice runs of the fitted model at tt")
    parser.add_argument("mode", choices=sorted(DECKS))
    parser.add_argument("card", help="purediff_ota_model.inc from a fresh run of the model bench")
    parser.add_argument("osdi", help="the compiled model")
    parser.add_argument("out", help="run folder, emptied first")
    arguments = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("model_runs: PDK_ROOT is not set")
    for path in (arguments.card, arguments.osdi):
        if not os.path.isfile(path):
            sys.exit(f"model_runs: {path}: no such file")
    if not CARD_LINE.search(Path(arguments.card).read_text()):
        sys.exit(f"model_runs: {arguments.card}: no .model purediff_ota_fit purediff_ota_model line")

    # RUN FOLDER
    # The kit's .spiceinit loads its OSDI device models and must sit beside the deck.
    kit, out = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice"), Path(arguments.out)
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    shutil.copyfile(os.path.join(ROOT, DECKS[arguments.mode]), out / "run.sp")
    shutil.copyfile(arguments.card, out / "model_card.inc")
    shutil.copyfile(arguments.osdi, out / "purediff_ota.osdi")
    (out / "kit.inc").write_text("".join(f".lib {kit}/models/{library}\n" for library in (
        "cornerMOShv.lib mos_tt", "cornerRES.lib res_typ", "cornerCAP.lib cap_typ")) + ".temp 27\n")
    (out / "card_source.txt").write_text(os.path.relpath(os.path.abspath(arguments.card), ROOT) + "\n")
    (out / ".spiceinit").write_text((kit / ".spiceinit").read_text() + "\nset num_threads=1\n")

    # NGSPICE
    # The two streams go to two files, so that a note on standard error cannot split a figure.
    with open(out / "run.log", "w") as log, open(out / "run.err", "w") as errors:
        status = subprocess.call(["ngspice", "-b", "run.sp"], cwd=out, stdout=log, stderr=errors,
                                 env=dict(os.environ, PDK="ihp-sg13g2"))
    texts = [(out / name).read_text() for name in ("run.log", "run.err")]
    if status != 0:
        sys.exit(f"model_runs: ngspice exited with {status} in {arguments.out}")
    for match in (re.search(r"^.*\berror\b.*$", text, re.MULTILINE | re.IGNORECASE) for text in texts):
        if match:
            sys.exit(f"model_runs: ngspice reported in {arguments.out}: {match.group(0).strip()}")
    sys.stdout.write(texts[0])


if __name__ == "__main__":
    main()
