from .reports import (ReportError, include_values, klayout_markers, larger_total, power_totals, read_values,
                      route_violations, write_include)
