/* Kit BSIM-CMG with a bounded Newton iterate */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <link.h>
#include <stdbool.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

/* The kit's model has no $limit, and ngspice hands an OSDI model the last Newton iterate even after a rejected
   step, so one iterate that runs off at a lightly loaded node is carried into every shorter retry. Each
   evaluation here sees the node voltages of its device clipped to +-BOUND, and a clipped evaluation reports
   limiting, so ngspice never accepts it as converged. BOUND is twice the highest supply of any corner. */
#define BOUND 1.5

/* OSDI 0.4 layout, up to the last entry used */
typedef struct {
    const char *name, *units, *residual_units;
    uint32_t resist_residual_off, react_residual_off, resist_limit_rhs_off, react_limit_rhs_off;
    bool is_flow;
} Node;

typedef struct {
    void *names, *values, *names_str, *values_str;
} SimParameters;

typedef struct {
    SimParameters parameters;
    double abstime;
    double *prev_solve, *prev_state, *next_state;
    uint32_t flags;
} SimInfo;

typedef struct {
    const char *name;
    uint32_t num_nodes, num_terminals;
    const Node *nodes;
    uint32_t num_jacobian_entries;
    const void *jacobian_entries;
    uint32_t num_collapsible;
    const void *collapsible;
    uint32_t collapsed_offset;
    const void *noise_sources;
    uint32_t num_noise_sources, num_params, num_instance_params, num_opvars;
    const void *param_opvar;
    uint32_t node_mapping_offset, jacobian_ptr_resist_offset, num_states, state_idx_off, bound_step_offset;
    uint32_t instance_size, model_size;
    void *access, *setup_model, *setup_instance;
    uint32_t (*eval)(void *handle, void *inst, void *model, const SimInfo *info);
    void *load_noise, *load_residual_resist, *load_residual_react, *load_limit_rhs_resist, *load_limit_rhs_react;
    void (*load_spice_rhs_dc)(void *inst, void *model, double *dst, double *prev_solve);
    void (*load_spice_rhs_tran)(void *inst, void *model, double *dst, double *prev_solve, double alpha);
    void *load_jacobian_resist, *load_jacobian_react, *load_jacobian_tran;
} Descriptor;

#define EVAL_RET_FLAG_LIM 1

/* Exports that ngspice reads, filled from the kit's library */
unsigned char OSDI_DESCRIPTORS[4096] __attribute__((aligned(16)));
unsigned char OSDI_NATURES[4096] __attribute__((aligned(16)));
unsigned char OSDI_DISCIPLINES[4096] __attribute__((aligned(16)));
unsigned char OSDI_ATTRIBUTES[8192] __attribute__((aligned(16)));
uint32_t OSDI_VERSION_MAJOR, OSDI_VERSION_MINOR, OSDI_NUM_DESCRIPTORS, OSDI_DESCRIPTOR_SIZE;
uint32_t OSDI_NATURES_LEN, OSDI_DISCIPLINES_LEN, OSDI_ATTRIBUTES_LEN;
void *osdi_log;

static Descriptor kit;
static void **kit_log;
static long bounded_evaluations;
static _Thread_local double *voltages;
static _Thread_local size_t capacity;

static _Noreturn void fail(const char *what, const char *detail)
{
    fprintf(stderr, "error: bounded BSIM-CMG: %s %s\n", what, detail ? detail : "");
    exit(1);
}

/* Copy the device's node voltages, clipped, into a solution vector of its own */
static double *clipped(void *inst, const double *solve, bool *clipped_any)
{
    const uint32_t *mapping = (const uint32_t *)((const char *)inst + kit.node_mapping_offset);
    size_t top = 0;
    for (uint32_t i = 0; i < kit.num_nodes; i++)
        if (mapping[i] != UINT32_MAX && mapping[i] + 1 > top)
            top = mapping[i] + 1;
    if (top > capacity) {
        capacity = 2 * top;
        voltages = realloc(voltages, capacity * sizeof *voltages);
        if (!voltages)
            fail("out of memory", NULL);
    }

    for (uint32_t i = 0; i < kit.num_nodes; i++) {
        uint32_t row = mapping[i];
        if (row == UINT32_MAX)
            continue;
        double value = solve[row];
        if (!kit.nodes[i].is_flow && !(value >= -BOUND && value <= BOUND)) {
            value = value > 0 ? BOUND : -BOUND;
            *clipped_any = true;
        }
        voltages[row] = value;
    }
    return voltages;
}

static uint32_t eval(void *handle, void *inst, void *model, const SimInfo *info)
{
    *kit_log = osdi_log;
    bool clipped_any = false;
    SimInfo own = *info;
    own.prev_solve = clipped(inst, info->prev_solve, &clipped_any);
    uint32_t flags = kit.eval(handle, inst, model, &own);
    if (clipped_any) {
        bounded_evaluations++;
        flags |= EVAL_RET_FLAG_LIM;
    }
    return flags;
}

/* Linearise the right-hand side about the same clipped voltages */
static void load_spice_rhs_dc(void *inst, void *model, double *dst, double *prev_solve)
{
    bool clipped_any = false;
    kit.load_spice_rhs_dc(inst, model, dst, clipped(inst, prev_solve, &clipped_any));
}

static void load_spice_rhs_tran(void *inst, void *model, double *dst, double *prev_solve, double alpha)
{
    bool clipped_any = false;
    kit.load_spice_rhs_tran(inst, model, dst, clipped(inst, prev_solve, &clipped_any), alpha);
}

static void report(void)
{
    if (bounded_evaluations)
        fprintf(stderr, "\nbounded BSIM-CMG: %ld evaluations clipped to %g V\n", bounded_evaluations, BOUND);
}

static void copy_table(void *library, const char *symbol, void *into, size_t room)
{
    void *address = dlsym(library, symbol);
    Dl_info where;
    ElfW(Sym) *entry = NULL;
    if (!address || !dladdr1(address, &where, (void **)&entry, RTLD_DL_SYMENT) || !entry)
        fail("no symbol", symbol);
    if (entry->st_size > room)
        fail("table too large:", symbol);
    memcpy(into, address, entry->st_size);
}

static uint32_t word(void *library, const char *symbol)
{
    const uint32_t *address = dlsym(library, symbol);
    if (!address)
        fail("no symbol", symbol);
    return *address;
}

/* Check that an entry of the descriptor points into the kit's own code */
static void check_entry(void *library_base, const void *entry, const char *name)
{
    Dl_info where;
    if (!entry || !dladdr(entry, &where) || where.dli_fbase != library_base)
        fail("descriptor layout differs at", name);
}

__attribute__((constructor)) static void load(void)
{
    void *library = dlopen(KIT_OSDI, RTLD_NOW | RTLD_LOCAL);
    if (!library)
        fail("cannot load", dlerror());

    /* Copy the kit's exports */
    OSDI_VERSION_MAJOR = word(library, "OSDI_VERSION_MAJOR");
    OSDI_VERSION_MINOR = word(library, "OSDI_VERSION_MINOR");
    OSDI_NUM_DESCRIPTORS = word(library, "OSDI_NUM_DESCRIPTORS");
    OSDI_DESCRIPTOR_SIZE = word(library, "OSDI_DESCRIPTOR_SIZE");
    OSDI_NATURES_LEN = word(library, "OSDI_NATURES_LEN");
    OSDI_DISCIPLINES_LEN = word(library, "OSDI_DISCIPLINES_LEN");
    OSDI_ATTRIBUTES_LEN = word(library, "OSDI_ATTRIBUTES_LEN");
    if (OSDI_VERSION_MAJOR != 0 || OSDI_VERSION_MINOR != 4 || OSDI_NUM_DESCRIPTORS != 1 ||
        OSDI_DESCRIPTOR_SIZE < sizeof(Descriptor))
        fail("not a one-model OSDI 0.4 library:", KIT_OSDI);
    copy_table(library, "OSDI_DESCRIPTORS", OSDI_DESCRIPTORS, sizeof OSDI_DESCRIPTORS);
    copy_table(library, "OSDI_NATURES", OSDI_NATURES, sizeof OSDI_NATURES);
    copy_table(library, "OSDI_DISCIPLINES", OSDI_DISCIPLINES, sizeof OSDI_DISCIPLINES);
    copy_table(library, "OSDI_ATTRIBUTES", OSDI_ATTRIBUTES, sizeof OSDI_ATTRIBUTES);
    kit_log = dlsym(library, "osdi_log");
    if (!kit_log)
        fail("no symbol", "osdi_log");

    /* Check the layout before replacing three entries */
    Descriptor *descriptor = (Descriptor *)OSDI_DESCRIPTORS;
    Dl_info where;
    if (!dladdr(dlsym(library, "OSDI_DESCRIPTORS"), &where))
        fail("cannot place", KIT_OSDI);
    if (strcmp(descriptor->name, "bsimcmg_va") != 0 || descriptor->num_terminals != 5)
        fail("not the BSIM-CMG model:", descriptor->name);
    check_entry(where.dli_fbase, descriptor->eval, "eval");
    check_entry(where.dli_fbase, descriptor->load_spice_rhs_dc, "load_spice_rhs_dc");
    check_entry(where.dli_fbase, descriptor->load_spice_rhs_tran, "load_spice_rhs_tran");
    check_entry(where.dli_fbase, descriptor->load_jacobian_tran, "load_jacobian_tran");
    kit = *descriptor;
    descriptor->eval = eval;
    descriptor->load_spice_rhs_dc = load_spice_rhs_dc;
    descriptor->load_spice_rhs_tran = load_spice_rhs_tran;
    atexit(report);
}
