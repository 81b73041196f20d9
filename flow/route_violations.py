"""Violation count of the detailed router in an ORFS run."""

import argparse
import json
import sys

METRIC = "detailedroute__route__drc_errors"


def route_violations(metrics_path, report_path):
    with open(metrics_path) as stream:
        metrics = json.load(stream)
    count = metrics.get(METRIC)
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"{metrics_path} has no count under {METRIC}")

    # The router writes one entry per violation and leaves the report empty on a clean route
    with open(report_path) as stream:
        listed = sum(1 for line in stream if line.startswith("violation type:"))
    if listed != count:
        raise ValueError(f"the router counts {count} violations but {report_path} lists {listed}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("metrics", help="metrics of the detailed-route step (5_2_route.json)")
    parser.add_argument("report", help="the router's DRC report (5_route_drc.rpt)")
    args = parser.parse_args(argv)
    try:
        count = route_violations(args.metrics, args.report)
    except (OSError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    print(f"route_violations = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
