block = "stage"

[[row]]
instances = ["Xa"]

[[row]]
instances = ["Xb"]

[[row]]
instances = ["Xp"]
