block = "stage"

[[row]]
instances = ["Xn"]
