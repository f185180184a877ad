# device fits per corner from ngspice sweeps
