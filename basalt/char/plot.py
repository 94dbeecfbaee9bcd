import math
from xml.sax.saxutils import escape

COLOURS = ("#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd",
           "#8c564b", "#e377c2", "#7f7f7f", "#bcbd22", "#17becf")
DASHES = (None, "6,3", "2,2")
FONT = 12
CHARACTER_WIDTH = 0.6 * FONT
LEFT, TOP, BOTTOM, RIGHT = 70, 40, 50, 140
MAX_TICKS = 8
SLACK = 1e-9
GRID = 'stroke="#e6e6e6" stroke-width="1"'
TICK = 'stroke="black" stroke-width="1"'


class PlotError(Exception):
    pass


def _pixel(value):
    text = f"{value:.1f}"
    return "0.0" if text == "-0.0" else text


def _check(series, x_log, y_log):
    if not isinstance(series, (list, tuple)) or not series:
        raise PlotError("no series to plot")
    checked = []
    for index, entry in enumerate(series):
        try:
            label, xs, ys = entry
            xs = [float(x) for x in xs]
            ys = [float(y) for y in ys]
        except (TypeError, ValueError):
            raise PlotError(f"series {index}: expected (label, xs, ys) with numeric xs and ys") from None
        label = str(label)
        if not xs or not ys:
            raise PlotError(f"series {label!r}: no points")
        if len(xs) != len(ys):
            raise PlotError(f"series {label!r}: {len(xs)} x values but {len(ys)} y values")
        for axis, values, log in (("x", xs, x_log), ("y", ys, y_log)):
            for point, value in enumerate(values):
                if math.isnan(value):
                    raise PlotError(f"series {label!r}: {axis} of point {point} is NaN")
                if math.isinf(value):
                    raise PlotError(f"series {label!r}: {axis} of point {point} is infinite")
                if log and value <= 0:
                    raise PlotError(f"series {label!r}: {axis} of point {point} is {value:g}, "
                                    "not positive on a log axis")
        checked.append((label, xs, ys))
    return checked


def _log_label(mantissa, exponent):
    if -3 <= exponent <= 3:
        return f"{mantissa * 10.0 ** exponent:g}"
    return f"{mantissa}e{exponent}"


def _log_axis(low, high):
    if high <= low * (1 + SLACK):
        low, high = low / math.sqrt(10), high * math.sqrt(10)
    first_decade = math.ceil(math.log10(low) - SLACK)
    last_decade = math.floor(math.log10(high) + SLACK)
    inside = lambda value: low * (1 - SLACK) <= value <= high * (1 + SLACK)
    if last_decade - first_decade + 1 >= 2:
        stride = math.ceil((last_decade - first_decade + 1) / MAX_TICKS)
        ticks = [(10.0 ** decade, _log_label(1, decade)) for decade in range(first_decade, last_decade + 1)
                 if decade % stride == 0]
    else:
        ticks = [(multiple * 10.0 ** decade, _log_label(multiple, decade))
                 for decade in range(first_decade - 1, last_decade + 2) for multiple in (1, 2, 5)
                 if inside(multiple * 10.0 ** decade)]
        if len(ticks) < 2:
            ticks = [(low, f"{low:.3g}"), (high, f"{high:.3g}")]
    return low, high, ticks


def _linear_axis(low, high):
    if high - low <= max(abs(low), abs(high)) * 1e-12:
        pad = abs(low) * 0.1 or 1.0
        low, high = low - pad, high + pad
    rough = (high - low) / 5
    exponent = math.floor(math.log10(rough))
    normalised = rough / 10.0 ** exponent
    mantissa, exponent = next(((multiple, exponent) for limit, multiple in ((1.5, 1), (3, 2), (7, 5))
                               if normalised < limit),
                              (1, exponent + 1))
    step = mantissa * 10.0 ** exponent
    first_step = math.floor(low / step + SLACK)
    last_step = math.ceil(high / step - SLACK)
    digits = max(0, -exponent)
    ticks = []
    for step_index in range(first_step, last_step + 1):
        value = step_index * mantissa * 10.0 ** exponent
        if -4 <= exponent <= 5:
            label = f"{value:.{digits}f}"
        else:
            label = "0" if step_index == 0 else f"{step_index * mantissa}e{exponent}"
        if label.startswith("-") and not label.strip("-0."):
            label = label[1:]
        ticks.append((value, label))
    return first_step * step, last_step * step, ticks


def _axis(values, log):
    low, high = min(values), max(values)
    low, high, ticks = _log_axis(low, high) if log else _linear_axis(low, high)
    transform = math.log10 if log else (lambda value: value)
    start, end = transform(low), transform(high)
    return (lambda value: min(1.0, max(0.0, (transform(value) - start) / (end - start)))), ticks


def _marks(columns, rows, vertical, horizontal, style):
    lines = [f'<line x1="{_pixel(x)}" y1="{_pixel(vertical[0])}" x2="{_pixel(x)}" y2="{_pixel(vertical[1])}" {style}/>'
             for x in columns]
    lines += [f'<line x1="{_pixel(horizontal[0])}" y1="{_pixel(y)}" x2="{_pixel(horizontal[1])}" y2="{_pixel(y)}" '
              f'{style}/>' for y in rows]
    return lines


def svg(series, title, x_label, y_label, x_log=True, y_log=False, width=640, height=400):
    checked = _check(series, x_log, y_log)
    labels = [label for label, _, _ in checked]
    right = max(RIGHT, 20 + 24 + 6 + CHARACTER_WIDTH * max(len(label) for label in labels) + 10)
    x0, x1, y0, y1 = LEFT, width - right, TOP, height - BOTTOM
    if x1 - x0 < 20 or y1 - y0 < 20:
        raise PlotError(f"a {width} x {height} x_pixel plot leaves no room for the data")
    x_share, xticks = _axis([x for _, xs, _ in checked for x in xs], x_log)
    y_share, yticks = _axis([y for _, _, ys in checked for y in ys], y_log)
    x_pixel = lambda value: x0 + x_share(value) * (x1 - x0)
    y_pixel = lambda value: y1 - y_share(value) * (y1 - y0)

    lines = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             f'viewBox="0 0 {width} {height}" font-family="DejaVu Sans, Arial, Helvetica, sans-serif" '
             f'font-size="{FONT}">',
             f'<rect class="background" x="0" y="0" width="{width}" height="{height}" fill="white"/>',
             '<g class="grid">']
    lines += _marks([x_pixel(value) for value, _ in xticks], [y_pixel(value) for value, _ in yticks],
                    (y0, y1), (x0, x1), GRID)
    lines.append('</g>')

    lines.append('<g class="data">')
    for index, (label, xs, ys) in enumerate(checked):
        colour, dash = COLOURS[index % len(COLOURS)], DASHES[index // len(COLOURS) % len(DASHES)]
        style = f'stroke="{colour}"' + (f' stroke-dasharray="{dash}"' if dash else "")
        points = " ".join(f"{_pixel(x_pixel(x))},{_pixel(y_pixel(y))}" for x, y in zip(xs, ys))
        lines.append(f'<polyline class="series" points="{points}" fill="none" {style} stroke-width="1.5" '
                     'stroke-linejoin="round"/>')
        if len(xs) == 1:
            lines.append(f'<circle cx="{_pixel(x_pixel(xs[0]))}" cy="{_pixel(y_pixel(ys[0]))}" r="2.5" '
                         f'fill="{colour}" stroke="none"/>')
    lines.append('</g>')

    lines.append(f'<rect class="frame" x="{_pixel(x0)}" y="{_pixel(y0)}" width="{_pixel(x1 - x0)}" '
                 f'height="{_pixel(y1 - y0)}" fill="none" stroke="black" stroke-width="1"/>')
    lines.append('<g class="ticks">')
    lines += _marks([x_pixel(value) for value, _ in xticks], [y_pixel(value) for value, _ in yticks],
                    (y1, y1 + 5), (x0 - 5, x0), TICK)
    lines.append('</g>')
    lines.append('<g class="tick-labels">')
    for value, text in xticks:
        lines.append(f'<text class="x-tick" x="{_pixel(x_pixel(value))}" y="{_pixel(y1 + 18)}" '
                     f'text-anchor="middle">{escape(text)}</text>')
    for value, text in yticks:
        lines.append(f'<text class="y-tick" x="{_pixel(x0 - 8)}" y="{_pixel(y_pixel(value) + 4)}" '
                     f'text-anchor="end">{escape(text)}</text>')
    lines.append('</g>')

    lines.append(f'<text class="title" x="{_pixel((x0 + x1) / 2)}" y="{_pixel(TOP / 2 + 5)}" text-anchor="middle" '
               f'font-size="{FONT + 2}" font-weight="bold">{escape(str(title))}</text>')
    lines.append(f'<text class="x-label" x="{_pixel((x0 + x1) / 2)}" y="{_pixel(height - 10)}" '
               f'text-anchor="middle">{escape(str(x_label))}</text>')
    label_y, label_x = _pixel((y0 + y1) / 2), _pixel(16)
    lines.append(f'<text class="y-label" x="{label_x}" y="{label_y}" text-anchor="middle" '
               f'transform="rotate(-90 {label_x} {label_y})">{escape(str(y_label))}</text>')

    lines.append('<g class="legend">')
    for index, label in enumerate(labels):
        colour, dash = COLOURS[index % len(COLOURS)], DASHES[index // len(COLOURS) % len(DASHES)]
        y = y0 + 10 + 18 * index
        style = f'stroke="{colour}"' + (f' stroke-dasharray="{dash}"' if dash else "")
        lines.append(f'<g class="legend-entry"><line x1="{_pixel(x1 + 20)}" y1="{_pixel(y)}" x2="{_pixel(x1 + 44)}" '
                     f'y2="{_pixel(y)}" {style} stroke-width="1.5"/><text x="{_pixel(x1 + 50)}" '
                     f'y="{_pixel(y + 4)}">{escape(label)}</text></g>')
    lines.append('</g>')
    lines.append('</svg>')
    return "\n".join(lines) + "\n"
