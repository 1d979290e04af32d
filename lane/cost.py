import atexit
import os
import sys


def process_cpu_seconds():
    """User and system CPU of this process and of the children it has waited for."""
    spent = os.times()
    return spent.user + spent.system + spent.children_user + spent.children_system


def print_at_exit(stream=None):
    """Print process_cpu_s when the bench exits, whether it passed or failed."""
    def report():
        print(f"process_cpu_s = {process_cpu_seconds():.2f}", file=stream or sys.stdout, flush=True)
    atexit.register(report)
