.model model_d nmos level=54 vth0={scaled(0.2)}
