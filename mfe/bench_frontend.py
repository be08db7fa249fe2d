# ============================================================================
# bench_frontend.py  conversion, match, quadrature and LO power figures
# ============================================================================
from pathlib import Path

from mfe import phasor, records

RF_HZ = 3.5e9
IF_HZ = 1.6e9
SOURCE_OHM = 50.0
FILTER_LOAD_OHM = 200.0
WINDOW_START_S = 100e-9
WINDOW_STOP_S = 110e-9


def port_phasors(record):
    """Phasors of the RF port and of both filter outputs over the window."""
    time = records.column(record, "time")

    def at(frequency, values):
        return phasor.phasor(time, values, frequency, WINDOW_START_S, WINDOW_STOP_S)

    source = at(RF_HZ, records.column(record, "v(rfsrc)"))
    pin_voltage = at(RF_HZ, records.column(record, "v(rf)"))
    pin_current = at(RF_HZ, records.column(record, "i(vrfin)"))
    i_output = at(IF_HZ, records.column(record, "v(oip)") - records.column(record, "v(oin)"))
    q_output = at(IF_HZ, records.column(record, "v(oqp)") - records.column(record, "v(oqn)"))
    return source, pin_voltage, pin_current, i_output, q_output


def available_dbm(source_phasor):
    """Available power of the 50 ohm source from its open-circuit voltage."""
    return phasor.power_dbm(source_phasor / 2, SOURCE_OHM)


def lo_power_mw(record):
    time = records.column(record, "time")
    supply = records.column(record, "v(vddlo)") * -records.column(record, "i(vddlo)")
    return 1e3 * phasor.mean(time, supply, WINDOW_START_S, WINDOW_STOP_S)


def vddlo_ripple_mv(record):
    """Peak-to-peak ripple on the IP's vddlo pin over the window."""
    time = records.column(record, "time")
    supply = records.column(record, "v(vddlo)")
    inside = (time >= WINDOW_START_S) & (time <= WINDOW_STOP_S)
    if inside.sum() < 2:
        raise records.RecordError("frontend record: no samples in the window")
    return 1e3 * float(supply[inside].max() - supply[inside].min())


def figures(record):
    source, pin_voltage, pin_current, i_output, q_output = port_phasors(record)
    available = available_dbm(source)
    return {
        "conv_loss_db": available - phasor.power_dbm(i_output, FILTER_LOAD_OHM),
        "conv_loss_q_db": available - phasor.power_dbm(q_output, FILTER_LOAD_OHM),
        "s11_db": phasor.s11_db(pin_voltage, pin_current, SOURCE_OHM),
        "iq_irr_db": phasor.image_rejection_db(i_output, q_output),
        "lo_power_mw": lo_power_mw(record),
        "vddlo_ripple_mv": vddlo_ripple_mv(record),
    }


def post(run_dir):
    return figures(records.read(Path(run_dir) / "rec.txt"))
