"""Resource usage of a bench script"""

import resource


def report_cpu():
    """Print the CPU time of the bench and its simulators, and the largest simulator's peak resident size."""
    usage_self = resource.getrusage(resource.RUSAGE_SELF)
    usage_children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage_self.ru_utime + usage_self.ru_stime + usage_children.ru_utime + usage_children.ru_stime
    if usage_children.ru_maxrss <= 0:
        raise RuntimeError("no simulator's peak memory was recorded")
    print(f"cpu_s = {cpu:.1f}")

    # ru_maxrss is in kB on Linux, and for children it is the largest single process
    print(f"peak_mb = {usage_children.ru_maxrss / 1024:.0f}")
