import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = {"linearity": "records/model_linearity.sp", "noise": "records/model_noise.sp"}
CARD_LINE = re.compile(r"^\.model\s+purediff_ota_fit\s+purediff_ota_model\b", re.MULTILINE)


def fail(message):
    print(f"model_runs: {message}", file=sys.stderr)
    sys.exit(1)


def kit_libraries():
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    return "\n".join([
        f".lib {models}/cornerMOShv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        ".temp 27",
        "",
    ])


def main():
    parser = argparse.ArgumentParser(description="plain ngspice runs of the fitted model at tt")
    parser.add_argument("mode", choices=sorted(DECKS))
    parser.add_argument("card", help="purediff_ota_model.inc from a fresh run of the model bench")
    parser.add_argument("osdi", help="the compiled model")
    parser.add_argument("out", help="run folder, emptied first")
    arguments = parser.parse_args()

    if "PDK_ROOT" not in os.environ:
        fail("PDK_ROOT is not set")
    for path in (arguments.card, arguments.osdi):
        if not os.path.isfile(path):
            fail(f"{path}: no such file")
    with open(arguments.card) as handle:
        card = handle.read()
    if not CARD_LINE.search(card):
        fail(f"{arguments.card}: no .model purediff_ota_fit purediff_ota_model line")

    # RUN FOLDER
    shutil.rmtree(arguments.out, ignore_errors=True)
    os.makedirs(arguments.out)
    shutil.copyfile(os.path.join(ROOT, DECKS[arguments.mode]), os.path.join(arguments.out, "run.sp"))
    shutil.copyfile(arguments.card, os.path.join(arguments.out, "model_card.inc"))
    shutil.copyfile(arguments.osdi, os.path.join(arguments.out, "purediff_ota.osdi"))
    with open(os.path.join(arguments.out, "kit.inc"), "w") as handle:
        handle.write(kit_libraries())
    with open(os.path.join(arguments.out, "card_source.txt"), "w") as handle:
        handle.write(os.path.relpath(os.path.abspath(arguments.card), ROOT) + "\n")

    # The kit's .spiceinit loads its OSDI device models and must sit beside the deck.
    init = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copyfile(init, os.path.join(arguments.out, ".spiceinit"))
    with open(os.path.join(arguments.out, ".spiceinit"), "a") as handle:
        handle.write("\nset num_threads=1\n")

    # NGSPICE
    # The two streams go to two files, so that a note on standard error cannot split a figure.
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(os.path.join(arguments.out, "run.log"), "w") as log, \
            open(os.path.join(arguments.out, "run.err"), "w") as errors:
        status = subprocess.call(["ngspice", "-b", "run.sp"], cwd=arguments.out, stdout=log,
                                 stderr=errors, env=environment)
    texts = []
    for name in ("run.log", "run.err"):
        with open(os.path.join(arguments.out, name)) as handle:
            texts.append(handle.read())
    if status != 0:
        fail(f"ngspice exited with {status} in {arguments.out}")
    for text in texts:
        match = re.search(r"^.*\berror\b.*$", text, re.MULTILINE | re.IGNORECASE)
        if match:
            fail(f"ngspice reported in {arguments.out}: {match.group(0).strip()}")
    sys.stdout.write(texts[0])


if __name__ == "__main__":
    main()
