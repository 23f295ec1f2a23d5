nfet_01v8 of W=0.42 L=20 fails at ss
====================================

An injector made of two nfet_01v8 of W=0.42 L=20 in series stopped every ss run with "Fatal: Pclm = -0.0043 is not positive" in the kit's bin 41. The same size runs at tt and ff. The start-up no longer uses that size: its injector is a W=0.5 L=2 mirror of a W=2 L=2 diode. Check any new narrow long NMOS at ss before using it.
