# Figure lines lost their spaces in the agnd bench

In ngspice 45, `echo "agnd_v = ..."` printed `agnd_v=1.65`, without the spaces around the equals sign, and the same happened to every word that contains "gnd". The result line then did not match the `name = value` form.

We print agnd_v with `print agnd_v`, which keeps the form, and the supply current is named supply_ua.
