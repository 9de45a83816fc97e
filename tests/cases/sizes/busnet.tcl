set busnet {input {type n w 1 l 0.5 fingers 2} dummies 1}
