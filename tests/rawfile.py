import numpy as np


def write_raw(path, vectors, binary=True, plotname="AC Analysis", append=False):
    """One plot in ngspice's raw format, complex when any vector is. The first vector is the scale."""
    names = list(vectors)
    columns = np.column_stack([np.asarray(vectors[name]) for name in names])
    complex_data = np.iscomplexobj(columns)
    lines = ["Title: synthetic", f"Plotname: {plotname}", f"Flags: {'complex' if complex_data else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if name == 'frequency' else 'voltage'}" for index, name in enumerate(names)]

    def text(value):
        return f"{value.real:.15e},{value.imag:.15e}" if complex_data else f"{value:.15e}"

    if binary:
        body = (columns.astype(complex).view("<f8") if complex_data else columns.astype("<f8")).tobytes()
        data = ("\n".join(lines) + "\nBinary:\n").encode() + body
    else:
        points = [f" {point}\t" + "\n\t".join(text(value) for value in row) + "\n\n" for point, row in enumerate(columns)]
        data = ("\n".join(lines) + "\nValues:\n" + "".join(points)).encode()
    with open(path, "ab" if append else "wb") as file:
        file.write(data)
