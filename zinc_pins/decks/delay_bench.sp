x{bench} {nodes} {cell}
{sources}
c{bench}_load {output} 0 {load}
