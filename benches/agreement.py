"""Model against transistors at +0.5 V DC: decoded means over the same 32 + 256 cycles."""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, HERE)
import decode  # noqa: E402
import model_run  # noqa: E402
import modulator_post  # noqa: E402
import spice_deck  # noqa: E402

VIN = 0.5
SKIP = 32
CYCLES = 256


def main():
    header, netlist, run_dir = spice_deck.signoff_inputs()
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    total = SKIP + CYCLES

    # The parameter decks run beside the long transistor run, so that the bench
    # takes no longer than that run. Each ngspice run still has one thread.
    params = os.path.join(run_dir, "params.txt")
    with open(os.path.join(run_dir, "block_params.log"), "w") as log:
        blocks = subprocess.Popen([sys.executable, os.path.join(ROOT, "scripts", "block_params.py"),
                                   "--out", params], stdout=log, stderr=subprocess.STDOUT)

    try:
        # transistors
        transistor_dir = os.path.join(run_dir, "transistor")
        figures, _ = spice_deck.run_deck("agreement", "benches/agreement.sp", ["iref_ma"],
                                         header, netlist, transistor_dir)
        print(f"iref_ma = {figures['iref_ma']:.4f}")
        run = modulator_post.read_run(os.path.join(transistor_dir, "streams.txt"), total)
        transistor_mean, transistor_error = decode.decoded_error_pct(run["dout"], VIN, SKIP, CYCLES)
        print(f"transistor_error_pct = {abs(transistor_error):.4f}")
        print(f"transistor_error_signed_pct = {transistor_error:.4f}")
        print(f"transistor_mean_v = {transistor_mean:.5f}")
        modulator_post.print_run_figures(run, slice(SKIP, total), total)
    except BaseException:
        blocks.kill()
        raise

    # the model with the block parameters of the same corner
    if blocks.wait() != 0:
        raise RuntimeError("block parameters failed, see block_params.log")
    with open(os.path.join(run_dir, "block_params.log")) as log:
        sys.stdout.write(log.read())
    dout = model_run.run_model(params, os.path.join(run_dir, "model"), total, 0.0, 0, seed,
                               settle=0, offset_v=VIN)
    model_mean, model_error = decode.decoded_error_pct(dout, VIN, SKIP, CYCLES)
    print(f"model_error_signed_pct = {model_error:.4f}")
    print(f"model_mean_v = {model_mean:.5f}")
    print(f"gap_pct = {100.0 * abs(model_mean - transistor_mean) / decode.FULL_SCALE_V:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice_deck.DeckError, RuntimeError, ValueError, OSError) as error:
        sys.exit(f"agreement: {error}")
