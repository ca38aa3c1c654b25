"""Model bench: block runs, the real-number model, and the model against the transistors."""

import math
import sys
from pathlib import Path

from scripts import model_blocks, model_parameters
from scripts.model_run import Model, ModelError
from scripts.spectrum import MeasurementError, sideband_rejection, static_peaks

ROOT = Path(__file__).resolve().parent.parent
PEAK_DECK = ROOT / "benches" / "peak_output.sp"
AGREEMENT_FLO = 5.6e9
RAISED_COSINE = [9, 26, 41, 53, 60, 63, 60, 53, 41, 26, 9]

# word 11 of the X waveform (I path) and of the Y waveform (Q path)
PULSES = [("x", 1), ("y", 2)]


class BenchError(Exception):
    pass


def progress(message):
    print(f"model_bench: {message}", file=sys.stderr, flush=True)


def transistor_peak(run_dir, header, netlist):
    """Peak output of the whole macro on transistors at full scale, as the peak_output testbench reads it."""
    try:
        text = PEAK_DECK.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {PEAK_DECK}: {error}")

    # Take the testbench as it is, with its includes from the project and a closing mark
    # The mark is a measure, because a control block would drop the vectors that the
    # testbench's par() measures read in batch mode.
    body = text.replace("$ROOT", str(ROOT))
    if "\n.end" not in body:
        raise BenchError(f"{PEAK_DECK} has no .end line")
    head, _, _ = body.rpartition("\n.end")
    body = head + f"\n.meas tran {model_blocks.COMPLETE} param='1'\n.end\n"
    copy = Path(run_dir) / "peak_output_body.sp"
    copy.write_text(body)

    log, seconds = model_blocks.run_deck("peak_output", copy, run_dir, header, netlist,
                                         params={"flo": AGREEMENT_FLO})
    progress(f"transistor peak output took {seconds:.1f} CPU s")
    return model_blocks.read_printed(log, ["peak_i_dbm", "peak_q_dbm", "peak_dbm"], "peak_output")


def model_figures(parameters_path, run_dir):
    """Peak output and sideband rejection of the model at the agreement frequency."""
    model = Model(parameters_path, Path(run_dir) / "model")

    progress("model at full scale, I then Q")
    record = model.static(AGREEMENT_FLO)
    peak_i, peak_q = static_peaks(record.time, record.value, AGREEMENT_FLO,
                                  record.window("window_i"), record.window("window_q"))
    figures = {"model_peak_i_dbm": peak_i, "model_peak_q_dbm": peak_q, "model_peak_dbm": min(peak_i, peak_q)}

    # Play the raised cosine as an X and as a Y pulse, each in a record of its own
    for name, enables in PULSES:
        progress(f"model playing the raised cosine as the {name.upper()} pulse")
        record = model.pulse(RAISED_COSINE, enables, AGREEMENT_FLO, name=f"pulse_{name}")
        result = sideband_rejection(record.time, record.value, AGREEMENT_FLO, record.window("leakage_window"))
        figures[f"rejection_{name}_db"] = result["rejection_db"]
    figures["rejection_db"] = min(figures["rejection_x_db"], figures["rejection_y_db"])
    return figures


def measure(run_dir, header, netlist, corner):
    values = model_blocks.measure_blocks(run_dir, header, netlist, corner)
    parameters_path = model_blocks.write_parameters(run_dir, values)
    progress(f"wrote {parameters_path}")
    figures = model_blocks.block_figures(values)
    figures.update(model_figures(parameters_path, run_dir))

    transistor = transistor_peak(run_dir, header, netlist)
    figures["transistor_peak_dbm"] = transistor["peak_dbm"]
    figures["peak_agreement_db"] = abs(figures["model_peak_dbm"] - transistor["peak_dbm"])
    return figures


def main():
    try:
        figures = measure(*model_blocks.bench_environment())
    except (BenchError, model_blocks.BlockError, model_parameters.ParameterError, ModelError,
            MeasurementError) as error:
        progress(f"error: {error}")
        return 1
    if not all(math.isfinite(value) for value in figures.values()):
        progress("error: a figure is not finite")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
