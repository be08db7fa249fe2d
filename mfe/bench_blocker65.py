# ============================================================================
# bench_blocker65.py  blocker 1 dB desensitization, 65 MHz offset
# ============================================================================
from mfe.bench_blocker import evaluate


def post(run_dir):
    # The IFs lie 6.5 bins apart in 100 ns, so a Blackman-Harris window holds
    # the accuracy of a 200 ns coherent one at half the simulation.
    return evaluate(run_dir, 65e6, 100e-9, "blackman-harris")
