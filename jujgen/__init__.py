"""jujgen: SKY130 thick-oxide analog cells drawn from their own primitives."""
