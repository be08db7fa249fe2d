# ============================================================================
# bench_blocker65.py  blocker 1 dB desensitization, 65 MHz offset
# ============================================================================
from mfe.bench_blocker import evaluate


def post(run_dir):
    return evaluate(run_dir, 65e6, 200e-9)
