# Bias start-up pull-up too strong

The first bias start-up pulled its sense node up with four PMOS (w=0.42 l=20) in series with their gates on VSS. The stack carried 0.30 uA at tt 27 C 3.0 V and 1.79 uA at ff -40 C 5.5 V, far more than its drawn W/L suggested. At tt 27 C 5.5 V it overpowered the single sense NMOS, the sense node rose to 2.0 V, the kick device stayed on, and IBO went from 1.00 uA to 1.19 uA.

The cause is the narrow-width behaviour of the 0.42 um PMOS and the full supply across its gate. The fix uses eight devices in series with the gates on the bias node nb, which removes about 0.85 V of drive once the loop runs, and two sense units. The pull-up now carries about 85 nA at tt 27 C 3.3 V and the sense node stays below 10 mV at every corner.
