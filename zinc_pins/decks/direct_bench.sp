x{bench} {nodes} {cell}
{sources}
