"""axcarry: a dense 7-track SKY130 cell library and a Razor-flopped prefix adder."""
